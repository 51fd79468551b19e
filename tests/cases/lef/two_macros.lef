# two macros of our own, one with OBS on met2 and one without
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO macro_with_obs
  CLASS CORE ;
  FOREIGN macro_with_obs ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.000 0.315 2.000 ;
    END
  END A
  OBS
    LAYER li1 ;
      RECT 0.605 1.000 0.775 2.000 ;
    LAYER met2 ;
      RECT 0.000 0.000 0.920 4.080 ;
  END
END macro_with_obs

MACRO macro_without_obs
  CLASS CORE ;
  FOREIGN macro_without_obs ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.000 0.315 2.000 ;
    END
  END A
END macro_without_obs

END LIBRARY
