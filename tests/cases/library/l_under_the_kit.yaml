# agstix_buf_6 with a gate length 5 nm under the kit's least of 0.13 um
cells:
  agstix_buf_6:
    function: buf
    drive: 6
    l: 0.125
    stages:
      - {wp: 2.27, wn: 1.62}
      - {wp: 6.81, wn: 4.86}
    sizing: studied
    partner: sg13g2_buf_8
