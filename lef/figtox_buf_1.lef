VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN figtox_buf_1 0 0 ;
  SIZE 2.4 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 0.655 1.88 0.915 2.23 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.02 ;
    PORT
      LAYER Metal1 ;
        RECT 1.925 0.82 2.11 5.07 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 2.4 6.1 ;
        RECT 1.12 3.11 1.28 5.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.12 0.22 1.28 1.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.29 0.82 0.475 5.07 ;
      RECT 0.475 2.41 1.745 2.57 ;
  END
END figtox_buf_1

END LIBRARY
