VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_tg_2
  CLASS CORE ;
  FOREIGN fa_tg_2 ;
  ORIGIN 0 0 ;
  SIZE 10.580 BY 5.780 ;
  SYMMETRY X Y ;
  SITE itsel_tall ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    ANTENNADIFFAREA 1.683000 ;
    PORT
      LAYER li1 ;
        RECT 7.435 0.395 7.605 5.380 ;
        RECT 7.605 0.415 7.675 1.715 ;
        RECT 8.905 2.720 9.075 3.060 ;
      LAYER met1 ;
        RECT 7.375 3.755 7.665 3.815 ;
        RECT 7.375 3.815 7.665 4.045 ;
        RECT 7.665 3.815 8.905 3.985 ;
        RECT 8.845 2.745 9.135 3.035 ;
        RECT 8.905 3.035 9.075 3.985 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.990000 ;
    PORT
      LAYER li1 ;
        RECT 8.425 2.100 8.595 2.780 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    ANTENNADIFFAREA 1.683000 ;
    PORT
      LAYER li1 ;
        RECT 0.995 2.720 1.165 3.060 ;
        RECT 3.295 0.395 3.465 5.380 ;
        RECT 3.465 0.415 3.535 1.715 ;
      LAYER met1 ;
        RECT 0.935 2.745 1.225 3.035 ;
        RECT 0.995 3.035 1.165 4.215 ;
        RECT 0.995 4.215 3.235 4.385 ;
        RECT 3.235 4.155 3.525 4.445 ;
    END
  END CIN
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.924000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.415 0.175 1.715 ;
        RECT 0.175 0.395 0.345 5.380 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.924000 ;
    PORT
      LAYER li1 ;
        RECT 10.210 0.395 10.380 5.380 ;
        RECT 10.380 0.415 10.435 1.715 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.610 10.580 5.950 ;
        RECT 0.755 3.350 0.925 5.610 ;
        RECT 2.315 3.350 2.485 5.610 ;
        RECT 8.415 3.350 8.585 5.610 ;
        RECT 9.765 3.350 9.935 5.610 ;
      LAYER met1 ;
        RECT 0.000 5.540 10.580 6.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 10.580 0.170 ;
        RECT 0.755 0.170 0.925 1.735 ;
        RECT 2.315 0.170 2.485 1.735 ;
        RECT 8.415 0.170 8.585 1.735 ;
        RECT 9.765 0.170 9.935 1.735 ;
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.515 2.720 0.685 3.060 ;
      RECT 1.335 0.395 1.505 5.380 ;
      RECT 1.855 0.395 2.025 5.380 ;
      RECT 2.315 2.270 2.485 2.610 ;
      RECT 2.775 0.395 2.945 5.380 ;
      RECT 3.645 2.720 3.815 3.060 ;
      RECT 3.985 0.395 4.155 5.380 ;
      RECT 4.325 1.820 4.495 2.160 ;
      RECT 4.675 0.395 4.845 5.380 ;
      RECT 5.025 2.720 5.195 3.060 ;
      RECT 5.365 0.395 5.535 5.380 ;
      RECT 5.705 1.820 5.875 2.160 ;
      RECT 6.055 0.395 6.225 5.380 ;
      RECT 6.405 2.720 6.575 3.060 ;
      RECT 6.745 0.395 6.915 5.380 ;
      RECT 7.085 1.820 7.255 2.160 ;
      RECT 7.955 0.395 8.125 5.380 ;
      RECT 9.245 0.395 9.415 5.380 ;
      RECT 9.870 2.720 10.040 3.060 ;
    LAYER met1 ;
      RECT 0.455 2.745 0.745 3.035 ;
      RECT 0.515 3.035 0.685 4.615 ;
      RECT 0.515 4.615 3.925 4.785 ;
      RECT 1.275 4.955 1.565 5.015 ;
      RECT 1.275 5.015 4.615 5.185 ;
      RECT 1.275 5.185 1.565 5.245 ;
      RECT 1.795 2.745 2.085 2.805 ;
      RECT 1.795 2.805 4.325 2.975 ;
      RECT 1.795 2.975 2.085 3.035 ;
      RECT 2.255 2.295 2.545 2.585 ;
      RECT 2.315 0.440 6.685 0.610 ;
      RECT 2.315 0.610 2.485 2.295 ;
      RECT 2.715 0.750 3.005 0.980 ;
      RECT 2.715 0.980 3.005 1.040 ;
      RECT 3.005 0.810 5.705 0.980 ;
      RECT 3.585 2.745 3.875 2.805 ;
      RECT 3.585 2.975 3.875 3.035 ;
      RECT 3.925 4.555 4.215 4.845 ;
      RECT 4.265 1.845 4.555 2.135 ;
      RECT 4.325 2.135 4.495 2.975 ;
      RECT 4.615 4.955 4.905 5.245 ;
      RECT 4.965 2.745 5.255 2.805 ;
      RECT 4.965 2.805 5.255 3.035 ;
      RECT 5.255 2.805 5.875 2.975 ;
      RECT 5.305 4.555 5.595 4.615 ;
      RECT 5.305 4.615 5.595 4.845 ;
      RECT 5.595 4.615 9.870 4.785 ;
      RECT 5.645 1.845 5.935 2.135 ;
      RECT 5.705 0.810 5.875 1.845 ;
      RECT 5.705 2.135 5.875 2.805 ;
      RECT 5.995 4.155 6.285 4.215 ;
      RECT 5.995 4.215 9.185 4.385 ;
      RECT 5.995 4.385 6.285 4.445 ;
      RECT 6.345 2.745 6.635 2.805 ;
      RECT 6.345 2.805 7.895 2.975 ;
      RECT 6.345 2.975 6.635 3.035 ;
      RECT 6.685 0.380 6.975 0.670 ;
      RECT 7.025 1.845 7.315 2.135 ;
      RECT 7.085 2.135 7.255 2.805 ;
      RECT 7.895 2.745 8.185 3.035 ;
      RECT 9.185 4.155 9.475 4.445 ;
      RECT 9.810 2.745 10.100 3.035 ;
      RECT 9.870 3.035 10.040 4.785 ;
  END
END fa_tg_2

END LIBRARY
