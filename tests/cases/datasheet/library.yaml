# A test input for tests/test_datasheet.py: one made-up two-stage cell whose stages have unequal P/N ratios.

cells:
  agstix_buf_2:
    function: buf
    drive: 2
    l: 0.13
    stages:
      - {wp: 0.84, wn: 0.42}
      - {wp: 2.24, wn: 1.48}
    sizing: studied
    partner: sg13g2_buf_2
