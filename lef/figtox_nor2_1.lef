VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN figtox_nor2_1 0 0 ;
  SIZE 2.4 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 0.655 2.28 0.915 2.93 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 1.485 2.28 1.745 2.93 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.06 ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 0.82 1.28 2.1 ;
        RECT 1.28 1.94 2.085 2.1 ;
        RECT 1.925 2.1 2.085 5.07 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 2.4 6.1 ;
        RECT 0.315 3.11 0.475 5.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.29 0.22 0.45 1.76 ;
        RECT 1.95 0.22 2.11 1.76 ;
    END
  END VSS
END figtox_nor2_1

END LIBRARY
