VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cmp42_2
  CLASS CORE ;
  FOREIGN cmp42_2 ;
  ORIGIN 0 0 ;
  SIZE 19.320 BY 5.780 ;
  SYMMETRY X Y ;
  SITE itsel_tall ;
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    ANTENNADIFFAREA 1.683000 ;
    PORT
      LAYER li1 ;
        RECT 6.975 0.395 7.145 5.380 ;
        RECT 7.145 0.415 7.215 1.715 ;
        RECT 8.445 2.720 8.615 3.060 ;
      LAYER met1 ;
        RECT 6.915 3.755 7.205 3.815 ;
        RECT 6.915 3.815 7.205 4.045 ;
        RECT 7.205 3.815 8.445 3.985 ;
        RECT 8.385 2.745 8.675 3.035 ;
        RECT 8.445 3.035 8.615 3.985 ;
    END
  END X1
  PIN X2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.990000 ;
    PORT
      LAYER li1 ;
        RECT 7.965 2.100 8.135 2.780 ;
    END
  END X2
  PIN X3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.990000 ;
    PORT
      LAYER li1 ;
        RECT 17.165 2.100 17.335 2.780 ;
    END
  END X3
  PIN X4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    ANTENNADIFFAREA 1.683000 ;
    PORT
      LAYER li1 ;
        RECT 16.185 0.395 16.355 5.380 ;
        RECT 16.355 0.415 16.415 1.715 ;
        RECT 17.655 2.720 17.825 3.060 ;
      LAYER met1 ;
        RECT 16.125 3.755 16.415 3.815 ;
        RECT 16.125 3.815 16.415 4.045 ;
        RECT 16.415 3.815 17.655 3.985 ;
        RECT 17.595 2.745 17.885 3.035 ;
        RECT 17.655 3.035 17.825 3.985 ;
    END
  END X4
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    ANTENNADIFFAREA 1.683000 ;
    PORT
      LAYER li1 ;
        RECT 0.995 2.720 1.165 3.060 ;
        RECT 2.835 0.395 3.005 5.380 ;
        RECT 3.005 0.415 3.075 1.715 ;
      LAYER met1 ;
        RECT 0.935 2.745 1.225 3.035 ;
        RECT 0.995 3.035 1.165 4.215 ;
        RECT 0.995 4.215 2.775 4.385 ;
        RECT 2.775 4.155 3.065 4.445 ;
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
  PIN CARRY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.924000 ;
    PORT
      LAYER li1 ;
        RECT 9.305 0.395 9.475 5.380 ;
        RECT 9.475 0.415 9.515 1.715 ;
    END
  END CARRY
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.924000 ;
    PORT
      LAYER li1 ;
        RECT 18.960 0.395 19.130 5.380 ;
        RECT 19.130 0.415 19.175 1.715 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.610 19.320 5.950 ;
        RECT 0.755 3.350 0.925 5.610 ;
        RECT 2.315 3.350 2.485 5.610 ;
        RECT 7.955 3.350 8.125 5.610 ;
        RECT 9.750 3.350 9.920 5.610 ;
        RECT 12.770 3.350 12.940 5.610 ;
        RECT 17.165 3.350 17.335 5.610 ;
        RECT 18.515 3.350 18.685 5.610 ;
      LAYER met1 ;
        RECT 0.000 5.540 19.320 6.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 19.320 0.170 ;
        RECT 0.755 0.170 0.925 1.735 ;
        RECT 2.315 0.170 2.485 1.735 ;
        RECT 7.955 0.170 8.125 1.735 ;
        RECT 9.750 0.170 9.920 1.735 ;
        RECT 12.770 0.170 12.940 1.735 ;
        RECT 17.165 0.170 17.335 1.735 ;
        RECT 18.515 0.170 18.685 1.735 ;
      LAYER met1 ;
        RECT 0.000 -0.240 19.320 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.515 2.720 0.685 3.060 ;
      RECT 1.335 0.395 1.505 5.380 ;
      RECT 1.855 0.395 2.025 5.380 ;
      RECT 2.315 2.270 2.485 2.610 ;
      RECT 3.185 2.720 3.355 3.060 ;
      RECT 3.525 0.395 3.695 5.380 ;
      RECT 3.865 1.820 4.035 2.160 ;
      RECT 4.215 0.395 4.385 5.380 ;
      RECT 4.565 2.720 4.735 3.060 ;
      RECT 4.905 0.395 5.075 5.380 ;
      RECT 5.245 1.820 5.415 2.160 ;
      RECT 5.595 0.395 5.765 5.380 ;
      RECT 5.945 2.720 6.115 3.060 ;
      RECT 6.285 0.395 6.455 5.380 ;
      RECT 6.625 1.820 6.795 2.160 ;
      RECT 7.495 0.395 7.665 5.380 ;
      RECT 8.785 0.395 8.955 5.380 ;
      RECT 9.645 2.720 9.815 3.060 ;
      RECT 10.070 1.820 10.240 2.160 ;
      RECT 10.410 0.395 10.580 5.380 ;
      RECT 10.760 2.720 10.930 3.060 ;
      RECT 11.100 0.395 11.270 5.380 ;
      RECT 11.440 1.820 11.610 2.160 ;
      RECT 11.790 0.395 11.960 5.380 ;
      RECT 12.310 0.395 12.480 5.380 ;
      RECT 12.770 2.270 12.940 2.610 ;
      RECT 13.425 0.395 13.595 5.380 ;
      RECT 13.775 2.720 13.945 3.060 ;
      RECT 14.115 0.395 14.285 5.380 ;
      RECT 14.455 1.820 14.625 2.160 ;
      RECT 14.805 0.395 14.975 5.380 ;
      RECT 15.155 2.720 15.325 3.060 ;
      RECT 15.495 0.395 15.665 5.380 ;
      RECT 15.835 1.820 16.005 2.160 ;
      RECT 16.705 0.395 16.875 5.380 ;
      RECT 17.995 0.395 18.165 5.380 ;
      RECT 18.620 2.720 18.790 3.060 ;
    LAYER met1 ;
      RECT 0.455 2.745 0.745 3.035 ;
      RECT 0.515 3.035 0.685 4.615 ;
      RECT 0.515 4.615 3.465 4.785 ;
      RECT 1.275 4.955 1.565 5.015 ;
      RECT 1.275 5.015 4.155 5.185 ;
      RECT 1.275 5.185 1.565 5.245 ;
      RECT 1.795 2.745 2.085 2.805 ;
      RECT 1.795 2.805 5.245 2.975 ;
      RECT 1.795 2.975 2.085 3.035 ;
      RECT 2.255 2.295 2.545 2.585 ;
      RECT 2.315 0.440 11.040 0.610 ;
      RECT 2.315 0.610 2.485 2.295 ;
      RECT 3.125 2.745 3.415 2.805 ;
      RECT 3.125 2.975 3.415 3.035 ;
      RECT 3.465 4.555 3.755 4.845 ;
      RECT 3.805 1.845 4.095 2.135 ;
      RECT 3.865 2.135 4.035 2.805 ;
      RECT 4.155 4.955 4.445 5.245 ;
      RECT 4.505 2.745 4.795 2.805 ;
      RECT 4.505 2.975 4.795 3.035 ;
      RECT 4.845 4.555 5.135 4.615 ;
      RECT 4.845 4.615 5.135 4.845 ;
      RECT 5.135 4.615 9.645 4.785 ;
      RECT 5.185 1.845 5.475 2.135 ;
      RECT 5.245 2.135 5.415 2.975 ;
      RECT 5.535 4.155 5.825 4.215 ;
      RECT 5.535 4.215 8.725 4.385 ;
      RECT 5.535 4.385 5.825 4.445 ;
      RECT 5.885 2.745 6.175 2.805 ;
      RECT 5.885 2.805 7.435 2.975 ;
      RECT 5.885 2.975 6.175 3.035 ;
      RECT 6.225 0.750 6.515 0.810 ;
      RECT 6.225 0.810 11.730 0.980 ;
      RECT 6.225 0.980 6.515 1.040 ;
      RECT 6.565 1.845 6.855 2.135 ;
      RECT 6.625 2.135 6.795 2.805 ;
      RECT 7.435 2.745 7.725 3.035 ;
      RECT 7.435 4.955 7.725 5.015 ;
      RECT 7.435 5.015 13.365 5.185 ;
      RECT 7.435 5.185 7.725 5.245 ;
      RECT 8.725 4.155 9.015 4.445 ;
      RECT 9.585 2.745 9.875 3.035 ;
      RECT 9.645 3.035 9.815 4.785 ;
      RECT 10.010 1.845 10.300 2.135 ;
      RECT 10.070 0.980 10.240 1.845 ;
      RECT 10.700 2.745 10.990 2.805 ;
      RECT 10.700 2.805 14.455 2.975 ;
      RECT 10.700 2.975 10.990 3.035 ;
      RECT 11.040 0.380 11.330 0.670 ;
      RECT 11.380 1.845 11.670 2.135 ;
      RECT 11.440 2.135 11.610 2.805 ;
      RECT 11.730 0.750 12.020 1.040 ;
      RECT 12.250 2.745 12.540 2.805 ;
      RECT 12.250 2.975 12.540 3.035 ;
      RECT 12.710 2.295 13.000 2.585 ;
      RECT 12.770 0.440 15.435 0.610 ;
      RECT 12.770 0.610 12.940 2.295 ;
      RECT 13.365 4.955 13.655 5.245 ;
      RECT 13.715 2.745 14.005 2.805 ;
      RECT 13.715 2.975 14.005 3.035 ;
      RECT 14.055 4.555 14.345 4.615 ;
      RECT 14.055 4.615 14.345 4.845 ;
      RECT 14.345 4.615 18.620 4.785 ;
      RECT 14.395 1.845 14.685 2.135 ;
      RECT 14.455 2.135 14.625 2.975 ;
      RECT 14.745 4.155 15.035 4.215 ;
      RECT 14.745 4.215 17.935 4.385 ;
      RECT 14.745 4.385 15.035 4.445 ;
      RECT 15.095 2.745 15.385 2.805 ;
      RECT 15.095 2.805 16.645 2.975 ;
      RECT 15.095 2.975 15.385 3.035 ;
      RECT 15.435 0.380 15.725 0.670 ;
      RECT 15.775 1.845 16.065 2.135 ;
      RECT 15.835 2.135 16.005 2.805 ;
      RECT 16.645 2.745 16.935 3.035 ;
      RECT 17.935 4.155 18.225 4.445 ;
      RECT 18.560 2.745 18.850 3.035 ;
      RECT 18.620 3.035 18.790 4.785 ;
  END
END cmp42_2

END LIBRARY
