VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_tie_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN figtox_tie_1 0 0 ;
  SIZE 1.44 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.68 ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 1.94 0.85 2.1 ;
        RECT 0.25 2.1 0.41 5.07 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.34 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.77 1.215 2.93 ;
        RECT 1.055 0.82 1.215 2.77 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 1.44 6.1 ;
        RECT 1.03 3.11 1.19 5.66 ;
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
END figtox_tie_1

END LIBRARY
