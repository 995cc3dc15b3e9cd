# Totals that do not split evenly into their fingers: 5.625 um rounds up, 4.42 um down
cells:
  agstix_inv_6:
    function: inv
    drive: 6
    l: 0.13
    stages:
      - {wp: 5.625, wn: 4.42, fingers: 6}
    sizing: starting
    partner: sg13g2_inv_8
