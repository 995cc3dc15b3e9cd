# A PMOS width given as text
cells:
  agstix_inv_1:
    function: inv
    drive: 1
    l: 0.13
    stages:
      - {wp: wide, wn: 0.74, fingers: 1}
    sizing: starting
    partner: sg13g2_inv_1
