VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
PROPERTYDEFINITIONS
  MACRO placement STRING ;
END PROPERTYDEFINITIONS
# written by tests/cases/make_cases.py
MACRO muldiv
  CLASS BLOCK ;
  FOREIGN muldiv ;
  ORIGIN 0.000 0.000 ;
  SIZE 1100.000 BY 600.000 ;
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 23.000 597.900 25.000 600.000 ;
    END
    PORT
      LAYER met3 ;
        RECT 0.000 10.000 5.000 20.000 ;
    END
  END vss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 29.000 591.000 31.000 600.000 ;
    END
  END vdd
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 471.780 540.000 472.380 600.000 ;
    END
  END ibias
  PIN ix
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 933.000 100.000 933.600 120.000 ;
      LAYER met4 ;
        RECT 933.000 120.000 933.600 600.000 ;
    END
  END ix
  PIN iy
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT MASK 1 935.200 106.690 935.800 600.000 ;
    END
  END iy
  PIN iw
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 600.000 0.000 601.000 0.000 601.000 8.000 600.000 9.000 ;
    END
  END iw
  PIN iout
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1090.000 300.000 1099.500 302.000 ;
    END
  END iout
  OBS
      LAYER met1 ;
        RECT 2.200 2.200 1097.800 597.800 ;
  END
END muldiv
END LIBRARY
