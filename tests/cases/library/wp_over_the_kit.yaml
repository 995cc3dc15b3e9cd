# agstix_buf_6 with an output PMOS 5 nm wider than the kit's widest device, 100 fingers of 10 um
cells:
  agstix_buf_6:
    function: buf
    drive: 6
    l: 0.13
    stages:
      - {wp: 2.27, wn: 1.62}
      - {wp: 1000.005, wn: 4.86}
    sizing: studied
    partner: sg13g2_buf_8
