VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO figtox_buf_16
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN figtox_buf_16 0 0 ;
  SIZE 17.28 BY 5.88 ;
  SYMMETRY X Y ;
  SITE FigtoxHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5 ;
    PORT
      LAYER Metal1 ;
        RECT 0.625 1.88 0.885 2.23 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 9.92 ;
    PORT
      LAYER Metal1 ;
        RECT 4.41 0.82 4.57 1.94 ;
        RECT 4.41 1.94 17.02 2.1 ;
        RECT 4.41 2.75 16.86 2.91 ;
        RECT 4.41 2.91 4.57 5.07 ;
        RECT 6.07 0.82 6.23 1.94 ;
        RECT 6.07 2.91 6.23 5.07 ;
        RECT 7.73 0.82 7.89 1.94 ;
        RECT 7.73 2.91 7.89 5.07 ;
        RECT 9.39 0.82 9.55 1.94 ;
        RECT 9.39 2.91 9.55 5.07 ;
        RECT 11.05 0.82 11.21 1.94 ;
        RECT 11.05 2.91 11.21 5.07 ;
        RECT 12.71 0.82 12.87 1.94 ;
        RECT 12.71 2.91 12.87 5.07 ;
        RECT 14.37 0.82 14.53 1.94 ;
        RECT 14.37 2.91 14.53 5.07 ;
        RECT 16.03 0.82 16.19 1.94 ;
        RECT 16.03 2.91 16.19 5.07 ;
        RECT 16.86 2.1 17.02 2.91 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.66 17.28 6.1 ;
        RECT 0.285 3.11 0.445 5.66 ;
        RECT 1.92 3.11 2.08 5.66 ;
        RECT 3.58 3.11 3.74 5.66 ;
        RECT 5.24 3.11 5.4 5.66 ;
        RECT 6.9 3.11 7.06 5.66 ;
        RECT 8.56 3.11 8.72 5.66 ;
        RECT 10.22 3.11 10.38 5.66 ;
        RECT 11.88 3.11 12.04 5.66 ;
        RECT 13.54 3.11 13.7 5.66 ;
        RECT 15.2 3.11 15.36 5.66 ;
        RECT 16.835 3.11 16.995 5.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 0.26 0.22 0.42 1.76 ;
        RECT 1.92 0.22 2.08 1.76 ;
        RECT 3.58 0.22 3.74 1.76 ;
        RECT 5.24 0.22 5.4 1.76 ;
        RECT 6.9 0.22 7.06 1.76 ;
        RECT 8.56 0.22 8.72 1.76 ;
        RECT 10.22 0.22 10.38 1.76 ;
        RECT 11.88 0.22 12.04 1.76 ;
        RECT 13.54 0.22 13.7 1.76 ;
        RECT 15.2 0.22 15.36 1.76 ;
        RECT 16.86 0.22 17.02 1.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.09 0.82 1.25 2.41 ;
      RECT 1.09 2.41 16.655 2.57 ;
      RECT 1.09 2.57 1.25 5.07 ;
      RECT 2.75 0.82 2.91 2.41 ;
      RECT 2.75 2.57 2.91 5.07 ;
  END
END figtox_buf_16

END LIBRARY
