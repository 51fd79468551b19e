# a LEF cut short inside a macro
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
