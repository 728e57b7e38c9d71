VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fill_4
  CLASS CORE SPACER ;
  FOREIGN fill_4 ;
  ORIGIN 0 0 ;
  SIZE 1.840 BY 5.780 ;
  SYMMETRY X Y ;
  SITE itsel_tall ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.610 1.840 5.950 ;
      LAYER met1 ;
        RECT 0.000 5.540 1.840 6.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 1.840 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VSS
END fill_4

END LIBRARY
