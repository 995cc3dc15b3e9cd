# one probe cell against a probe partner, both in tests/cases/parasitics
cells:
  agstix_probe_1:
    function: inv
    drive: 1
    l: 0.13
    stages:
      - {wp: 1.12, wn: 0.74, fingers: 1}
    sizing: starting
    partner: sg13g2_probe_1
