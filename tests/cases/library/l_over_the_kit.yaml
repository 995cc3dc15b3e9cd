# agstix_inv_1 with a gate length 5 nm over the kit's greatest of 10 um
cells:
  agstix_inv_1:
    function: inv
    drive: 1
    l: 10.005
    stages:
      - {wp: 1.12, wn: 0.66}
    sizing: studied
    partner: sg13g2_inv_1
