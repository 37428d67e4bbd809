VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO core
  CLASS BLOCK ;
  FOREIGN core ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 10.000 ;
  PIN vdd
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 8.000 20.000 10.000 ;
    END
  END vdd
  PIN vss
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 20.000 2.000 ;
    END
  END vss
  PIN in
    PORT
      LAYER met3 ;
        RECT 0.000 4.000 1.000 5.000 ;
    END
  END in
  PIN out
    PORT
      LAYER met3 ;
        RECT 19.000 4.000 20.000 5.000 ;
    END
  END out
  PIN en
    PORT
      LAYER met2 ;
        RECT 0.000 6.000 1.000 6.300 ;
    END
  END en
  OBS
      LAYER met1 ;
        RECT 2.000 2.500 18.000 7.500 ;
  END
END core
END LIBRARY
