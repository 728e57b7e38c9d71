VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inv_4
  CLASS CORE ;
  FOREIGN inv_4 ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 5.780 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.924000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.395 0.775 5.380 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.610 1.380 5.950 ;
        RECT 0.175 3.350 0.345 5.610 ;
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
        RECT 1.035 0.170 1.205 1.735 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VSS
END inv_4

END LIBRARY
