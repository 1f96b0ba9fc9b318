VERSION 5.7 ;
MACRO ixora__gdif1_1
  CLASS CORE ;
  SIZE 2.760 2.720 ;
END ixora__gdif1_1
END LIBRARY
