# LEF abstract of agstix_inv_6, written by `agstix build` from the drawn GDS.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO agstix_inv_6
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN agstix_inv_6 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.6828 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 0.505 0.95 0.94 ;
        RECT 1.81 0.505 1.97 0.94 ;
        RECT 2.83 0.505 2.99 0.94 ;
        RECT 3.85 0.505 4.01 1.15 ;
        RECT 0.79 0.94 3.85 1.15 ;
        RECT 1.26 1.15 1.42 2.29 ;
        RECT 0.79 2.275 0.95 2.29 ;
        RECT 1.81 2.275 1.97 2.29 ;
        RECT 2.83 2.275 2.99 2.29 ;
        RECT 3.85 2.275 4.01 3.215 ;
        RECT 0.79 2.29 3.85 2.5 ;
        RECT 0.79 2.5 0.95 3.215 ;
        RECT 1.81 2.5 1.97 3.215 ;
        RECT 2.83 2.5 2.99 3.215 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.8356 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 1.575 0.9 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.28 2.68 0.44 3.56 ;
        RECT 1.3 2.68 1.46 3.56 ;
        RECT 2.32 2.68 2.48 3.56 ;
        RECT 3.34 2.68 3.5 3.56 ;
        RECT 4.36 2.68 4.52 3.56 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.28 0.22 0.44 0.76 ;
        RECT 1.3 0.22 1.46 0.76 ;
        RECT 2.32 0.22 2.48 0.76 ;
        RECT 3.34 0.22 3.5 0.76 ;
        RECT 4.36 0.22 4.52 0.76 ;
    END
  END VSS
END agstix_inv_6

END LIBRARY
