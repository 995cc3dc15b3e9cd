# agstix_inv_1 with its NMOS width given in nanometres, as 660 for 0.66 um, which is within the kit's
# range for a whole device but needs far more than its 100 fingers
cells:
  agstix_inv_1:
    function: inv
    drive: 1
    l: 0.13
    stages:
      - {wp: 1.12, wn: 660}
    sizing: studied
    partner: sg13g2_inv_1
