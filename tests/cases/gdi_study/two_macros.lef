VERSION 5.7 ;
MACRO ixora__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END ixora__inv_1
MACRO ixora__gdif1_1
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
END ixora__gdif1_1
END LIBRARY
