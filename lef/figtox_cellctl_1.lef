VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_cellctl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN figtox_cellctl_1 0 0 ;
  SIZE 8.64 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN M
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.5 ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 2.28 7.215 2.57 ;
    END
  END M
  PIN N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 0.595 1.94 0.855 2.57 ;
    END
  END N
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 1.425 1.94 1.685 2.57 ;
    END
  END R
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.25 ;
    PORT
      LAYER Metal1 ;
        RECT 2.205 1.94 2.465 2.57 ;
    END
  END C
  PIN SA
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.275 1.94 6.24 2.1 ;
        RECT 5.275 2.1 5.435 5.07 ;
        RECT 6.08 0.82 6.24 1.94 ;
    END
  END SA
  PIN SB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.06 ;
    PORT
      LAYER Metal1 ;
        RECT 7.42 0.82 7.58 2.1 ;
        RECT 7.58 1.94 8.385 2.1 ;
        RECT 8.225 2.1 8.385 5.07 ;
    END
  END SB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 8.64 6.1 ;
        RECT 0.255 3.11 0.415 5.66 ;
        RECT 3.155 3.11 3.315 5.66 ;
        RECT 4.495 3.11 4.655 5.66 ;
        RECT 6.335 3.11 6.495 5.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0.23 0.22 0.39 1.76 ;
        RECT 2.9 0.22 3.06 1.76 ;
        RECT 4.47 0.22 4.63 1.76 ;
        RECT 6.59 0.22 6.75 1.76 ;
        RECT 8.25 0.22 8.41 1.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.06 0.82 1.22 2.75 ;
      RECT 1.06 2.75 3.495 2.91 ;
      RECT 1.06 3.11 1.22 4.91 ;
      RECT 1.06 4.91 2.805 5.07 ;
      RECT 1.865 2.91 2.025 4.73 ;
      RECT 2.645 3.11 2.805 4.91 ;
      RECT 3.495 2.62 3.755 2.91 ;
      RECT 3.935 0.82 4.12 5.07 ;
      RECT 4.12 2.28 5.095 2.57 ;
      RECT 7.785 2.28 8.045 2.91 ;
    LAYER Metal2 ;
      RECT 3.48 2.665 8.06 2.865 ;
  END
END figtox_cellctl_1

END LIBRARY
