VERSION 5.7 ;
SITE core_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END core_site

SITE pad_site
  CLASS PAD ;
  SYMMETRY Y ;
  SIZE 1.00 BY 1.00 ;
END pad_site

MACRO wide_cell
  CLASS CORE ;
  FOREIGN wide_cell ;
  ORIGIN  0.000000  0.000000 ;
  SIZE  8.280000 BY  2.720000 ;
  SYMMETRY X Y R90 ;
  SITE core_site ;
END wide_cell
END LIBRARY
