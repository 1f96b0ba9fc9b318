# Pin B has no END B before the END of its cell
VERSION 5.7 ;
MACRO case_garbled
  CLASS BLOCK ;
  SIZE 1.360 BY 3.400 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.100 1.415 0.470 1.645 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.800 1.755 1.170 1.985 ;
    END
END case_garbled
END LIBRARY
