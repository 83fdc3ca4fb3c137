VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO small
  CLASS BLOCK ;
  FOREIGN small ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 10.000 ;
  PIN IN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 4.000 1.000 6.000 ;
    END
  END IN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met5 ;
        RECT 8.000 0.000 12.000 10.000 ;
    END
  END VDD
  OBS
      LAYER met1 ;
        RECT 2.000 2.000 18.000 8.000 ;
  END
END small
END LIBRARY
