VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN figtox_mux2_1 0 0 ;
  SIZE 5.28 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 1.395 2.28 1.655 2.93 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 3.625 2.28 3.885 2.93 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.5 ;
    PORT
      LAYER Metal1 ;
        RECT 0.565 2.28 0.825 2.93 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.02 ;
    PORT
      LAYER Metal1 ;
        RECT 4.895 0.82 5.08 5.07 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 5.28 6.1 ;
        RECT 1.03 3.11 1.19 5.66 ;
        RECT 4.09 3.11 4.25 5.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 1.03 0.22 1.19 1.76 ;
        RECT 4.09 0.22 4.25 1.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.2 0.82 0.385 5.07 ;
      RECT 0.385 1.94 2.355 2.1 ;
      RECT 2.56 0.82 2.72 5.07 ;
      RECT 2.72 1.94 4.715 2.1 ;
  END
END figtox_mux2_1

END LIBRARY
