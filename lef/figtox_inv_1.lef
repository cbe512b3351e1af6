VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN figtox_inv_1 0 0 ;
  SIZE 1.44 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.94 0.85 2.93 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.02 ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 0.82 1.215 5.07 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 1.44 6.1 ;
        RECT 0.25 3.11 0.41 5.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.225 0.22 0.385 1.76 ;
    END
  END VSS
END figtox_inv_1

END LIBRARY
