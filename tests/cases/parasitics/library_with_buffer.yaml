# the probe inverter and a buffer row, which the parasitics report leaves to characterisation
cells:
  agstix_probe_1:
    function: inv
    drive: 1
    l: 0.13
    stages:
      - {wp: 1.12, wn: 0.74, fingers: 1}
    sizing: starting
    partner: sg13g2_probe_1
  agstix_buf_6:
    function: buf
    drive: 6
    l: 0.13
    stages:
      - {wp: 1.68, wn: 1.11}
      - {wp: 6.72, wn: 4.44}
    sizing: starting
    partner: sg13g2_buf_8
    lower_partner: sg13g2_buf_4
