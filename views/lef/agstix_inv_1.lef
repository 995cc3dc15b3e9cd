# LEF abstract of agstix_inv_1, written by `agstix build` from the drawn GDS.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO agstix_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN agstix_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.795 0.55 0.955 1.155 ;
        RECT 0.535 1.155 1.245 1.365 ;
        RECT 1.085 1.365 1.245 2.205 ;
        RECT 0.535 1.995 1.085 2.205 ;
        RECT 0.795 2.205 0.955 3.21 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.195 1.575 0.905 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.285 2.53 0.445 3.56 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.285 0.22 0.445 0.865 ;
    END
  END VSS
END agstix_inv_1

END LIBRARY
