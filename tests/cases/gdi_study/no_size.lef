VERSION 5.7 ;
MACRO ixora__gdif1_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
END ixora__gdif1_1
END LIBRARY
