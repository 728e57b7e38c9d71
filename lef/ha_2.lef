VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ha_2
  CLASS CORE ;
  FOREIGN ha_2 ;
  ORIGIN 0 0 ;
  SIZE 5.060 BY 5.780 ;
  SYMMETRY X Y ;
  SITE itsel_tall ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 1.060 2.040 1.230 2.125 ;
        RECT 1.060 2.125 2.440 2.295 ;
        RECT 1.060 2.295 1.230 2.380 ;
        RECT 2.440 2.040 2.610 2.380 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 1.490 2.720 1.660 2.805 ;
        RECT 1.490 2.805 2.870 2.975 ;
        RECT 1.490 2.975 1.660 3.060 ;
        RECT 2.870 2.720 3.040 3.060 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.874500 ;
    PORT
      LAYER li1 ;
        RECT 4.285 2.800 4.590 2.980 ;
        RECT 4.590 0.395 4.760 5.380 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.874500 ;
    PORT
      LAYER li1 ;
        RECT 0.300 0.395 0.470 5.380 ;
        RECT 0.470 2.040 0.800 2.380 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.610 5.060 5.950 ;
        RECT 0.730 3.350 0.900 5.610 ;
        RECT 1.705 4.505 1.875 5.610 ;
        RECT 3.640 4.505 3.810 5.610 ;
        RECT 4.160 3.350 4.330 5.610 ;
      LAYER met1 ;
        RECT 0.000 5.540 5.060 6.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 5.060 0.170 ;
        RECT 0.730 0.170 0.900 1.735 ;
        RECT 2.655 0.170 2.825 1.270 ;
        RECT 4.160 0.170 4.330 1.735 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.640 2.630 0.810 2.970 ;
      RECT 1.275 4.505 1.445 5.380 ;
      RECT 1.705 0.395 1.875 1.270 ;
      RECT 2.225 0.395 2.395 1.445 ;
      RECT 2.225 1.445 3.380 1.615 ;
      RECT 3.210 0.395 3.380 1.445 ;
      RECT 3.210 2.345 4.250 2.515 ;
      RECT 3.210 2.515 3.380 5.380 ;
      RECT 3.300 1.785 3.470 2.125 ;
      RECT 3.640 0.395 3.810 2.345 ;
      RECT 4.250 2.260 4.420 2.600 ;
    LAYER met1 ;
      RECT 0.580 2.655 0.870 2.945 ;
      RECT 0.640 2.945 0.810 3.815 ;
      RECT 0.640 3.815 3.300 3.985 ;
      RECT 1.215 4.800 1.505 5.090 ;
      RECT 1.275 3.985 1.445 4.800 ;
      RECT 1.645 0.690 1.935 0.980 ;
      RECT 1.705 0.980 1.875 3.815 ;
      RECT 3.240 1.810 3.530 2.100 ;
      RECT 3.300 2.100 3.470 3.985 ;
  END
END ha_2

END LIBRARY
