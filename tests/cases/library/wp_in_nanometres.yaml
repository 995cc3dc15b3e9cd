# agstix_inv_6 with its PMOS width given in nanometres, as 6720 for 6.72 um
cells:
  agstix_inv_6:
    function: inv
    drive: 6
    l: 0.13
    stages:
      - {wp: 6720, wn: 3.96}
    sizing: studied
    partner: sg13g2_inv_8
