VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_therm2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN figtox_therm2_1 0 0 ;
  SIZE 8.64 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.75 ;
    PORT
      LAYER Metal1 ;
        RECT 2.69 1.94 3.78 2.23 ;
        RECT 6.98 1.94 7.24 2.57 ;
      LAYER Metal2 ;
        RECT 3.505 1.985 7.255 2.185 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.5 ;
    PORT
      LAYER Metal1 ;
        RECT 1.86 2.41 4.56 2.57 ;
    END
  END A2
  PIN R1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.02 ;
    PORT
      LAYER Metal1 ;
        RECT 0.205 0.82 0.39 5.07 ;
    END
  END R1
  PIN R2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.02 ;
    PORT
      LAYER Metal1 ;
        RECT 8.25 0.82 8.435 5.07 ;
    END
  END R2
  PIN R3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.02 ;
    PORT
      LAYER Metal1 ;
        RECT 6.08 0.82 6.265 5.07 ;
    END
  END R3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 8.64 6.1 ;
        RECT 1.01 3.11 1.17 5.66 ;
        RECT 3.155 3.11 3.315 5.66 ;
        RECT 5.02 3.11 5.18 5.66 ;
        RECT 7.445 3.11 7.605 5.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 1.265 0.22 1.425 1.76 ;
        RECT 3.155 0.22 3.315 1.76 ;
        RECT 5.275 0.22 5.435 1.76 ;
        RECT 7.445 0.22 7.605 1.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.57 1.94 2.325 2.1 ;
      RECT 0.57 2.1 0.83 2.23 ;
      RECT 1.52 2.1 1.68 5.07 ;
      RECT 2.325 0.82 2.485 2.1 ;
      RECT 3.96 2.75 4.12 5.07 ;
      RECT 4.12 2.75 4.925 2.91 ;
      RECT 4.765 0.82 4.925 2.75 ;
      RECT 4.925 2.41 5.9 2.57 ;
      RECT 6.615 0.82 6.8 5.07 ;
      RECT 6.8 2.75 8.07 2.91 ;
  END
END figtox_therm2_1

END LIBRARY
