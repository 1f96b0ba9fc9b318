# Pins made of rectangles that only touch, each too small alone for an mcon on track 3 (y 1.19 um)
MACRO case_touching
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 1.105 0.200 1.275 ;
        RECT 0.200 1.105 0.300 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.600 1.105 0.900 1.190 ;
        RECT 0.600 1.190 0.900 1.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.200 1.105 1.300 1.275 ;
    END
    PORT
      LAYER li1 ;
        RECT 1.300 1.105 1.400 1.275 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.700 1.105 1.800 1.275 ;
        RECT 1.805 1.105 1.905 1.275 ;
    END
  END Y
END case_touching
