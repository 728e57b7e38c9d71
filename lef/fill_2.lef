VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fill_2
  CLASS CORE SPACER ;
  FOREIGN fill_2 ;
  ORIGIN 0 0 ;
  SIZE 0.920 BY 5.780 ;
  SYMMETRY X Y ;
  SITE itsel_tall ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.610 0.920 5.950 ;
      LAYER met1 ;
        RECT 0.000 5.540 0.920 6.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 0.920 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VSS
END fill_2

END LIBRARY
