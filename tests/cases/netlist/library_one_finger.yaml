# agstix_inv_6 folded into one finger, wider than either row holds
cells:
  agstix_inv_6:
    function: inv
    drive: 6
    l: 0.13
    stages:
      - {wp: 6.72, wn: 4.44, fingers: 1}
    sizing: starting
    partner: sg13g2_inv_8
