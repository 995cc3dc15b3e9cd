# LEF abstract of agstix_inv_6, written by `agstix build` from the drawn GDS.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO agstix_inv_6
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN agstix_inv_6 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.0292 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.82 0.51 0.98 0.94 ;
        RECT 1.84 0.51 2 0.94 ;
        RECT 2.86 0.51 3.02 1.15 ;
        RECT 0.82 0.94 2.86 1.15 ;
        RECT 1.29 1.15 1.45 2.29 ;
        RECT 0.82 2.27 0.98 2.29 ;
        RECT 1.84 2.27 2 2.29 ;
        RECT 2.86 2.27 3.02 3.21 ;
        RECT 0.82 2.29 2.86 2.5 ;
        RECT 0.82 2.5 0.98 3.21 ;
        RECT 1.84 2.5 2 3.21 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.3884 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.22 1.575 0.93 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 2.68 0.47 3.56 ;
        RECT 1.33 2.68 1.49 3.56 ;
        RECT 2.35 2.68 2.51 3.56 ;
        RECT 3.37 2.68 3.53 3.56 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.31 0.22 0.47 0.76 ;
        RECT 1.33 0.22 1.49 0.76 ;
        RECT 2.35 0.22 2.51 0.76 ;
        RECT 3.37 0.22 3.53 0.76 ;
    END
  END VSS
END agstix_inv_6

END LIBRARY
