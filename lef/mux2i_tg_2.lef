VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mux2i_tg_2
  CLASS CORE ;
  FOREIGN mux2i_tg_2 ;
  ORIGIN 0 0 ;
  SIZE 4.140 BY 5.780 ;
  SYMMETRY X Y ;
  SITE itsel_tall ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 1.295 1.820 1.465 3.060 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 3.595 2.100 3.765 2.780 ;
    END
  END B
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.990000 ;
    PORT
      LAYER li1 ;
        RECT 0.815 2.100 0.985 2.780 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.023000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.395 2.615 5.380 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.610 4.140 5.950 ;
        RECT 0.835 3.350 1.005 5.610 ;
        RECT 3.595 3.350 3.765 5.610 ;
      LAYER met1 ;
        RECT 0.000 5.540 4.140 6.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 4.140 0.170 ;
        RECT 0.835 0.170 1.005 1.735 ;
        RECT 3.595 0.170 3.765 1.735 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.375 0.395 0.545 5.380 ;
      RECT 1.755 0.395 1.925 5.380 ;
      RECT 2.105 2.720 2.275 3.060 ;
      RECT 2.785 1.820 2.955 2.160 ;
      RECT 3.135 0.395 3.305 5.380 ;
    LAYER met1 ;
      RECT 0.315 2.745 0.605 2.805 ;
      RECT 0.315 2.805 2.785 2.975 ;
      RECT 0.315 2.975 0.605 3.035 ;
      RECT 2.045 2.745 2.335 2.805 ;
      RECT 2.045 2.975 2.335 3.035 ;
      RECT 2.725 1.845 3.015 2.135 ;
      RECT 2.785 2.135 2.955 2.975 ;
  END
END mux2i_tg_2

END LIBRARY
