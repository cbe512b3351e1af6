VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN figtox_xor2_1 0 0 ;
  SIZE 4.8 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.5 ;
    PORT
      LAYER Metal1 ;
        RECT 1.465 2.28 3.385 2.57 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.5 ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 1.94 0.895 2.57 ;
        RECT 3.905 1.94 4.165 2.57 ;
      LAYER Metal2 ;
        RECT 0.62 1.985 4.18 2.185 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.14 ;
    PORT
      LAYER Metal1 ;
        RECT 2.76 0.82 2.92 2.1 ;
        RECT 2.92 1.94 3.725 2.1 ;
        RECT 3.565 2.1 3.725 4.73 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 4.8 6.1 ;
        RECT 1.93 3.11 2.09 5.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.27 0.22 0.43 1.76 ;
        RECT 1.93 0.22 2.09 1.76 ;
        RECT 4.37 0.22 4.53 1.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.295 2.75 0.455 5.07 ;
      RECT 0.455 2.75 2.555 2.91 ;
      RECT 1.1 0.82 1.26 2.75 ;
      RECT 2.76 3.11 2.92 4.91 ;
      RECT 2.76 4.91 4.505 5.07 ;
      RECT 4.345 3.11 4.505 4.91 ;
  END
END figtox_xor2_1

END LIBRARY
