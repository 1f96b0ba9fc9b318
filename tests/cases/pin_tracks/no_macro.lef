# A LEF with its library statements and no MACRO
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
END LIBRARY
