VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tiehl
  CLASS CORE ;
  FOREIGN tiehl ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 5.780 ;
  SYMMETRY X Y ;
  SITE itsel_tall ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    ANTENNADIFFAREA 0.530000 ;
    PORT
      LAYER li1 ;
        RECT 0.390 2.720 0.775 3.060 ;
        RECT 0.605 3.060 0.775 5.380 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    ANTENNADIFFAREA 0.344500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.395 0.775 1.820 ;
        RECT 0.605 1.820 0.990 2.160 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.610 1.380 5.950 ;
        RECT 1.035 3.350 1.205 5.610 ;
      LAYER met1 ;
        RECT 0.000 5.540 1.380 6.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 1.380 0.170 ;
        RECT 0.175 0.170 0.345 1.735 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VSS
END tiehl

END LIBRARY
