VERSION 5.7 ;
SITE itsel_tall
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.780 ;
END itsel_tall

END LIBRARY
