VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN figtox_dff_1 0 0 ;
  SIZE 13.92 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 2 1.94 2.26 2.57 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 13 1.94 13.26 2.57 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.5 ;
    PORT
      LAYER Metal1 ;
        RECT 5.06 2.28 6.585 2.57 ;
        RECT 8.035 2.28 9.8 2.57 ;
      LAYER Metal2 ;
        RECT 6.335 2.325 8.285 2.525 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.02 ;
    PORT
      LAYER Metal1 ;
        RECT 12.1 0.82 12.285 5.07 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 13.92 6.1 ;
        RECT 1.38 3.11 1.54 5.66 ;
        RECT 4.695 3.11 4.855 5.66 ;
        RECT 6.01 3.11 6.17 5.66 ;
        RECT 9.175 3.11 9.335 5.66 ;
        RECT 11.04 3.11 11.2 5.66 ;
        RECT 13.44 3.11 13.6 5.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.92 0.22 ;
        RECT 1.125 0.22 1.285 1.76 ;
        RECT 5.755 0.22 5.915 1.76 ;
        RECT 9.175 0.22 9.335 1.76 ;
        RECT 11.295 0.22 11.455 1.76 ;
        RECT 13.465 0.22 13.625 1.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.295 0.82 0.48 5.07 ;
      RECT 0.48 2.77 2.96 2.93 ;
      RECT 1.635 0.44 4.695 0.6 ;
      RECT 1.635 0.6 1.795 1.76 ;
      RECT 3.165 0.82 3.325 2.93 ;
      RECT 3.165 2.93 3.325 5.07 ;
      RECT 3.325 2.77 6.61 2.93 ;
      RECT 4.23 1.94 6.815 2.1 ;
      RECT 4.695 0.44 4.855 1.76 ;
      RECT 5.5 2.93 5.66 5.07 ;
      RECT 6.815 0.82 6.975 5.07 ;
      RECT 7.645 0.82 7.805 5.07 ;
      RECT 7.805 1.94 10.58 2.1 ;
      RECT 8.71 2.77 11.92 2.93 ;
      RECT 9.98 2.93 10.14 5.07 ;
      RECT 10.785 0.82 10.945 2.77 ;
      RECT 12.33 0.44 12.82 0.6 ;
      RECT 12.33 5.28 12.82 5.44 ;
      RECT 12.635 0.6 12.82 5.28 ;
  END
END figtox_dff_1

END LIBRARY
