VERSION 5.7 ;
MACRO dp_pair
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.76 BY 2.72 ;
  SITE unithd ;
END dp_pair
END LIBRARY
