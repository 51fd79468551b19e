VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ts_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.840 BY 4.080 ;
  SITE on12site ;
END ts_buf

MACRO tg_mux2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.760 BY 4.080 ;
  SITE on12site ;
END tg_mux2

END LIBRARY
