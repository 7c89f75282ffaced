VERSION 5.7 ;
MACRO refbuf
  CLASS BLOCK ;
  FOREIGN refbuf ;
  ORIGIN 1.000 2.000 ;
  SIZE 20.000 BY ten ;
  PIN VIN
    PORT
      LAYER met4 ;
        RECT 17.000 3.000 19.000 3.600 ;
    END
  END VIN
  PIN EN
    PORT
      LAYER met2 ;
        RECT -1.000 0.500 2.000 0.800 ;
    END
  END EN
  PIN TRIM0
    PORT
      LAYER met3 ;
        RECT 5.000 -2.000 5.300 1.000 ;
    END
  END TRIM0
  PIN ATB
    PORT
      LAYER met3 ;
        RECT 11.000 6.000 11.600 8.000 ;
    END
  END ATB
  PIN INNER
    PORT
      LAYER met1 ;
        RECT 3.000 3.000 4.000 4.000 ;
    END
  END INNER
  OBS
      LAYER met1 ;
        RECT -1.000 -2.000 19.000 8.000 ;
  END
END refbuf
END LIBRARY
