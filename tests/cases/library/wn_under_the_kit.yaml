# agstix_inv_1 with an NMOS 5 nm narrower than the kit's least width of 0.15 um
cells:
  agstix_inv_1:
    function: inv
    drive: 1
    l: 0.13
    stages:
      - {wp: 1.12, wn: 0.145}
    sizing: studied
    partner: sg13g2_inv_1
