# The cell table as it stood before the sizing study: the kit's ratio times the drive, and a buffer's
# first stage a quarter of its output stage. Tests of the layout and netlist steps use it where their hand
# figures need fingers of unequal width or widths with every digit of the 5 nm grid.

cells:
  agstix_inv_1:
    function: inv
    drive: 1
    l: 0.13
    stages:
      - {wp: 1.12, wn: 0.74}
    # starting sizes are the drive times the kit's own 1.12/0.74 um, kept until the sizing study replaces them
    sizing: starting
    partner: sg13g2_inv_1

  agstix_inv_6:
    function: inv
    drive: 6
    l: 0.13
    stages:
      - {wp: 6.72, wn: 4.44}
    sizing: starting
    # the nearest kit drive on a log scale, and the next lower one as a second column
    partner: sg13g2_inv_8
    lower_partner: sg13g2_inv_4

  agstix_buf_6:
    function: buf
    drive: 6
    l: 0.13
    # the first stage drives the output stage's gates and is a quarter of its size
    stages:
      - {wp: 1.68, wn: 1.11}
      - {wp: 6.72, wn: 4.44}
    sizing: starting
    partner: sg13g2_buf_8
    lower_partner: sg13g2_buf_4

  agstix_clkbuf_8:
    function: clkbuf
    drive: 8
    l: 0.13
    stages:
      - {wp: 2.24, wn: 1.48}
      - {wp: 8.96, wn: 5.92}
    sizing: starting
    partner: sg13g2_buf_8
