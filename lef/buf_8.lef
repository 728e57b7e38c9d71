VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO buf_8
  CLASS CORE ;
  FOREIGN buf_8 ;
  ORIGIN 0 0 ;
  SIZE 3.220 BY 5.780 ;
  SYMMETRY X Y ;
  SITE itsel_tall ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.990000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.100 0.405 2.780 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.848000 ;
    PORT
      LAYER li1 ;
        RECT 1.445 2.805 2.635 2.975 ;
        RECT 1.525 0.395 1.695 2.805 ;
        RECT 1.525 2.975 1.695 5.380 ;
        RECT 2.385 0.395 2.555 2.805 ;
        RECT 2.385 2.975 2.555 5.380 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.610 3.220 5.950 ;
        RECT 0.235 3.350 0.405 5.610 ;
        RECT 1.095 3.350 1.265 5.610 ;
        RECT 1.955 3.350 2.125 5.610 ;
        RECT 2.815 3.350 2.985 5.610 ;
      LAYER met1 ;
        RECT 0.000 5.540 3.220 6.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 3.220 0.170 ;
        RECT 0.235 0.170 0.405 1.735 ;
        RECT 1.095 0.170 1.265 1.735 ;
        RECT 1.955 0.170 2.125 1.735 ;
        RECT 2.815 0.170 2.985 1.735 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.665 0.395 0.835 5.380 ;
      RECT 1.955 2.270 2.125 2.610 ;
    LAYER met1 ;
      RECT 0.605 2.295 0.895 2.355 ;
      RECT 0.605 2.355 1.895 2.525 ;
      RECT 0.605 2.525 0.895 2.585 ;
      RECT 1.895 2.295 2.185 2.585 ;
  END
END buf_8

END LIBRARY
