VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN figtox_buf_4 0 0 ;
  SIZE 4.8 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 0.61 1.88 0.87 2.23 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.48 ;
    PORT
      LAYER Metal1 ;
        RECT 1.905 0.82 2.065 1.94 ;
        RECT 1.905 1.94 4.555 2.1 ;
        RECT 1.905 2.75 4.395 2.91 ;
        RECT 1.905 2.91 2.065 5.07 ;
        RECT 3.565 0.82 3.725 1.94 ;
        RECT 3.565 2.91 3.725 5.07 ;
        RECT 4.395 2.1 4.555 2.91 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 4.8 6.1 ;
        RECT 1.075 3.11 1.235 5.66 ;
        RECT 2.735 3.11 2.895 5.66 ;
        RECT 4.37 3.11 4.53 5.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 1.075 0.22 1.235 1.76 ;
        RECT 2.735 0.22 2.895 1.76 ;
        RECT 4.395 0.22 4.555 1.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.245 0.82 0.43 5.07 ;
      RECT 0.43 2.41 4.19 2.57 ;
  END
END figtox_buf_4

END LIBRARY
