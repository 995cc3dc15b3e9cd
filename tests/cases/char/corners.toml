# Test input for the characteriser: two corners as the locked limits give them
kind = "cells"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/agstix_typ_1p20V_25C.lib"]

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
lib = ["lib/agstix_slow_1p08V_125C.lib"]
