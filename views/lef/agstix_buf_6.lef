# LEF abstract of agstix_buf_6, written by `agstix build` from the drawn GDS.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO agstix_buf_6
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN agstix_buf_6 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.0020 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.77 0.555 2.93 0.94 ;
        RECT 3.79 0.555 3.95 0.94 ;
        RECT 4.81 0.555 4.97 0.94 ;
        RECT 5.83 0.555 5.99 1.155 ;
        RECT 2.74 0.94 5.83 1.15 ;
        RECT 2.74 1.15 2.93 1.155 ;
        RECT 3.79 1.15 3.95 1.155 ;
        RECT 4.81 1.15 4.97 1.155 ;
        RECT 2.74 1.155 2.9 2.24 ;
        RECT 2.74 2.24 2.93 2.29 ;
        RECT 3.79 2.24 3.95 2.29 ;
        RECT 4.81 2.24 4.97 2.29 ;
        RECT 5.83 2.24 5.99 3.18 ;
        RECT 2.74 2.29 5.83 2.5 ;
        RECT 2.77 2.5 2.93 3.18 ;
        RECT 3.79 2.5 3.95 3.18 ;
        RECT 4.81 2.5 4.97 3.18 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6838 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.13 1.575 0.84 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.22 2.68 0.38 3.56 ;
        RECT 1.24 2.68 1.4 3.56 ;
        RECT 2.26 2.68 2.42 3.56 ;
        RECT 3.28 2.68 3.44 3.56 ;
        RECT 4.3 2.68 4.46 3.56 ;
        RECT 5.32 2.68 5.48 3.56 ;
        RECT 6.34 2.68 6.5 3.56 ;
        RECT 0 3.56 6.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0.22 0.22 0.38 0.76 ;
        RECT 1.24 0.22 1.4 0.76 ;
        RECT 2.26 0.22 2.42 0.76 ;
        RECT 3.28 0.22 3.44 0.76 ;
        RECT 4.3 0.22 4.46 0.76 ;
        RECT 5.32 0.22 5.48 0.76 ;
        RECT 6.34 0.22 6.5 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.73 0.6 0.89 0.94 ;
      RECT 1.75 0.6 1.91 0.94 ;
      RECT 0.73 0.94 2.56 1.15 ;
      RECT 2.4 1.15 2.56 2.5 ;
      RECT 0.73 2.29 2.4 2.5 ;
      RECT 0.73 2.5 0.89 3.195 ;
      RECT 1.75 2.5 1.91 3.195 ;
  END
END agstix_buf_6

END LIBRARY
