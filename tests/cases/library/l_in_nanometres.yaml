# agstix_inv_6 with its gate length given in nanometres, as 130 for 0.13 um
cells:
  agstix_inv_6:
    function: inv
    drive: 6
    l: 130
    stages:
      - {wp: 6.72, wn: 3.96}
    sizing: studied
    partner: sg13g2_inv_8
