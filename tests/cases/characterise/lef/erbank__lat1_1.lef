VERSION 5.7 ;
MACRO erbank__lat1_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SITE unithd ;
END erbank__lat1_1
END LIBRARY
