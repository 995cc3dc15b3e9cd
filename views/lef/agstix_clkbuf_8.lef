# LEF abstract of agstix_clkbuf_8, written by `agstix build` from the drawn GDS.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO agstix_clkbuf_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN agstix_clkbuf_8 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.8272 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.78 0.55 1.94 0.94 ;
        RECT 2.8 0.55 2.96 0.94 ;
        RECT 3.82 0.55 3.98 0.94 ;
        RECT 4.84 0.55 5 1.15 ;
        RECT 1.75 0.94 1.91 2.27 ;
        RECT 1.91 0.94 4.84 1.15 ;
        RECT 1.75 2.27 1.94 2.29 ;
        RECT 2.8 2.27 2.96 2.29 ;
        RECT 3.82 2.27 3.98 2.29 ;
        RECT 4.84 2.27 5 3.21 ;
        RECT 1.75 2.29 4.84 2.5 ;
        RECT 1.78 2.5 1.94 3.21 ;
        RECT 2.8 2.5 2.96 3.21 ;
        RECT 3.82 2.5 3.98 3.21 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.16 1.575 0.87 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 2.68 0.41 3.56 ;
        RECT 1.27 2.68 1.43 3.56 ;
        RECT 2.29 2.68 2.45 3.56 ;
        RECT 3.31 2.68 3.47 3.56 ;
        RECT 4.33 2.68 4.49 3.56 ;
        RECT 5.35 2.68 5.51 3.56 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.25 0.22 0.41 0.76 ;
        RECT 1.27 0.22 1.43 0.76 ;
        RECT 2.29 0.22 2.45 0.76 ;
        RECT 3.31 0.22 3.47 0.76 ;
        RECT 4.33 0.22 4.49 0.76 ;
        RECT 5.35 0.22 5.51 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.76 0.55 0.92 1.15 ;
      RECT 0.92 0.94 1.57 1.15 ;
      RECT 1.41 1.15 1.57 2.5 ;
      RECT 0.76 2.27 0.92 2.29 ;
      RECT 0.76 2.29 1.41 2.5 ;
      RECT 0.76 2.5 0.92 3.21 ;
  END
END agstix_clkbuf_8

END LIBRARY
