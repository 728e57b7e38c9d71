VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_mirror_2
  CLASS CORE ;
  FOREIGN fa_mirror_2 ;
  ORIGIN 0 0 ;
  SIZE 7.360 BY 5.780 ;
  SYMMETRY X Y ;
  SITE itsel_tall ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER li1 ;
        RECT 0.790 2.805 6.570 2.975 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER li1 ;
        RECT 1.210 1.785 6.150 1.955 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.756000 ;
    PORT
      LAYER li1 ;
        RECT 1.690 1.445 5.670 1.615 ;
    END
  END CIN
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.874500 ;
    PORT
      LAYER li1 ;
        RECT 7.015 0.395 7.215 1.735 ;
        RECT 7.015 3.350 7.185 5.380 ;
      LAYER met1 ;
        RECT 6.955 1.425 7.245 1.715 ;
        RECT 6.955 3.370 7.245 3.660 ;
        RECT 7.015 1.715 7.185 3.370 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.874500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.395 0.345 1.735 ;
        RECT 0.175 3.350 0.345 5.380 ;
      LAYER met1 ;
        RECT 0.115 1.425 0.405 1.715 ;
        RECT 0.115 3.370 0.405 3.660 ;
        RECT 0.175 1.715 0.345 3.370 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.610 7.360 5.950 ;
        RECT 0.605 4.505 0.775 5.610 ;
        RECT 2.415 4.505 2.585 5.610 ;
        RECT 3.385 4.505 3.555 5.610 ;
        RECT 4.295 4.505 4.465 5.610 ;
        RECT 6.535 4.505 6.705 5.610 ;
      LAYER met1 ;
        RECT 0.000 5.540 7.360 6.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 7.360 0.170 ;
        RECT 0.605 0.170 0.775 1.270 ;
        RECT 2.415 0.170 2.585 1.270 ;
        RECT 3.385 0.170 3.555 1.270 ;
        RECT 4.295 0.170 4.465 1.270 ;
        RECT 6.535 0.170 6.705 1.270 ;
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.310 2.465 5.240 2.635 ;
      RECT 1.530 0.395 1.700 1.270 ;
      RECT 1.530 4.505 1.700 5.380 ;
      RECT 1.985 0.395 2.155 1.270 ;
      RECT 1.985 4.505 2.155 5.380 ;
      RECT 2.845 0.395 3.015 1.270 ;
      RECT 2.845 4.505 3.015 5.380 ;
      RECT 3.840 0.395 4.010 1.270 ;
      RECT 3.840 4.505 4.010 5.380 ;
      RECT 4.750 0.395 4.920 1.270 ;
      RECT 4.750 4.505 4.920 5.380 ;
      RECT 5.125 2.125 7.050 2.295 ;
      RECT 5.205 0.395 5.375 1.270 ;
      RECT 5.205 4.505 5.375 5.380 ;
    LAYER met1 ;
      RECT 1.470 0.960 1.760 1.250 ;
      RECT 1.470 2.405 1.760 2.695 ;
      RECT 1.470 4.525 1.760 4.815 ;
      RECT 1.530 1.250 1.700 2.405 ;
      RECT 1.530 2.695 1.700 4.525 ;
      RECT 1.925 0.415 2.215 0.475 ;
      RECT 1.925 0.475 2.785 0.645 ;
      RECT 1.925 0.645 2.215 0.705 ;
      RECT 1.925 5.070 2.215 5.130 ;
      RECT 1.925 5.130 2.785 5.300 ;
      RECT 1.925 5.300 2.215 5.360 ;
      RECT 2.785 0.415 3.075 0.705 ;
      RECT 2.785 5.070 3.075 5.360 ;
      RECT 3.780 0.415 4.070 0.475 ;
      RECT 3.780 0.475 4.690 0.645 ;
      RECT 3.780 0.645 4.070 0.705 ;
      RECT 3.780 5.070 4.070 5.130 ;
      RECT 3.780 5.130 4.690 5.300 ;
      RECT 3.780 5.300 4.070 5.360 ;
      RECT 4.690 0.415 4.980 0.705 ;
      RECT 4.690 5.070 4.980 5.360 ;
      RECT 5.145 0.960 5.435 1.250 ;
      RECT 5.145 2.065 5.435 2.355 ;
      RECT 5.145 4.525 5.435 4.815 ;
      RECT 5.205 1.250 5.375 2.065 ;
      RECT 5.205 2.355 5.375 4.525 ;
  END
END fa_mirror_2

END LIBRARY
