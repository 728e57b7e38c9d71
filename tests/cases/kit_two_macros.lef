VERSION 5.7 ;
MACRO cell_without_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE unithd ;
END cell_without_size
MACRO cell_with_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END cell_with_size
END LIBRARY
