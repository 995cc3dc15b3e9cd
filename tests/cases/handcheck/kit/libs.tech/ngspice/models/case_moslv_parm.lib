* Hand-check test cards: only the terms that the hand model reads, with round values

.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      swgeo         =  1.0                         swjuncap      =  3.0
+ swjunasym     =  0.0                         lvaro         =  0.0                         lvarl         =  0.0
+ lvarw         =  0.0                         lap           =  1e-08                       wvaro         =  0.0
+ wvarl         =  0.0                         wvarw         =  0.0
+ wot           =  0.0                         dlq           = -2e-08                       dwq           =  0.0
+ toxo          =  '2e-09*case_toxo'                                                         epsroxo       =  4.0
+ toxovo        =  2e-09                       lov           =  '2.5e-08 -((1-pre_layout)*5e-09 )'
+ cfrw          =  '1e-16 / ng'                cgbovl        =  0.0
+ cjorbot       =  '0.001*case_cjorbot'        cjorsti       =  0.0                         cjorgat       =  0.0
+ vbirbot       =  1.0                         vbirsti       =  1.0                         vbirgat       =  1.0
+ pbot          =  0.5                         psti          =  0.5                         pgat          =  0.5
+ iginvlw       =  '121290.0 *(1+2.4761e-07 /l)'

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ level         =  103.60                      swgeo         =  1.0                         swjuncap      =  3.0
+ swjunasym     =  0.0                         lvaro         =  2e-08                       lvarl         = -0.1
+ lvarw         =  0.0                         lap           =  1e-08                       wvaro         =  0.0
+ wvarl         =  0.0                         wvarw         =  0.0
+ wot           =  5e-09                       dlq           = -3e-08                       dwq           =  5e-09
+ toxo          =  2.5e-09                     epsroxo       =  4.0
+ toxovo        =  2.5e-09                     lov           =  1e-08
+ cfrw          =  2e-16                       cgbovl        =  1e-17
+ cjorbot       =  0.002                       cjorsti       =  1e-10                       cjorgat       =  0.0
+ vbirbot       =  1.0                         vbirsti       =  1.0                         vbirgat       =  1.0
+ pbot          =  0.5                         psti          =  0.5                         pgat          =  0.5
