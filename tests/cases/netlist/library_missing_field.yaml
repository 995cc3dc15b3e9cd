# A cell without its partner kit cell
cells:
  agstix_inv_1:
    function: inv
    drive: 1
    l: 0.13
    stages:
      - {wp: 1.12, wn: 0.74, fingers: 1}
    sizing: starting
