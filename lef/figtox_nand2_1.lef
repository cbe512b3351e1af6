VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN figtox_nand2_1 0 0 ;
  SIZE 2.4 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 1.94 0.94 2.59 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 1.46 1.94 1.72 2.59 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.315 0.82 0.475 2.77 ;
        RECT 0.315 2.77 1.12 2.93 ;
        RECT 1.12 2.77 1.28 5.07 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 2.4 6.1 ;
        RECT 0.34 3.11 0.5 5.66 ;
        RECT 1.9 3.11 2.06 5.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.925 0.22 2.085 1.76 ;
    END
  END VSS
END figtox_nand2_1

END LIBRARY
