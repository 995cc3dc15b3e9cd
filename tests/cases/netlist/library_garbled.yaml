# A cell table whose flow mapping is never closed
cells:
  agstix_inv_1:
    function: inv
    stages:
      - {wp: 1.12, wn: 0.74, fingers: 1
