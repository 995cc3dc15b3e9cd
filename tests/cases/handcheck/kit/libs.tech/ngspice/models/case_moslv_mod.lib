* Subcircuit file of the hand-check test cards; the cards themselves are one include further down
.subckt sg13_lv_nmos d g s b w=0.35u l=0.34u ng=1 m=1 pre_layout=1
.include case_moslv_parm.lib
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w=w l=l nf='ng' mult='m'
.ends
