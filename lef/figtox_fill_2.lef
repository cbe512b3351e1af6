VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN figtox_fill_2 0 0 ;
  SIZE 0.96 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 0.96 6.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END figtox_fill_2

END LIBRARY
