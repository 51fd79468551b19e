# deliberately garbled LEF: a rectangle with a word for a number
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO on12_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.365 wide 2.035 ;
    END
  END A
END on12_inv_1

END LIBRARY
