VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rc_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.460 BY 4.080 ;
  SITE on12site ;
END rc_buf

MACRO wrong_sense
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.460 BY 4.080 ;
  SITE on12site ;
END wrong_sense

MACRO bad_model
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.460 BY 4.080 ;
  SITE on12site ;
END bad_model

MACRO creep_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 4.080 ;
  SITE on12site ;
END creep_inv

MACRO asym_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 4.080 ;
  SITE on12site ;
END asym_inv

END LIBRARY
