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
    ANTENNADIFFAREA 0.6052 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.705 0.51 0.865 0.94 ;
        RECT 0.625 0.94 1.335 1.15 ;
        RECT 1.175 1.15 1.335 2.29 ;
        RECT 0.705 2.27 0.865 2.29 ;
        RECT 0.625 2.29 1.335 2.5 ;
        RECT 0.705 2.5 0.865 3.21 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2314 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.105 1.575 0.815 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.195 2.68 0.355 3.56 ;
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
        RECT 0.195 0.22 0.355 0.76 ;
    END
  END VSS
END agstix_inv_1

END LIBRARY
