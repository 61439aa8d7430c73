VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE utfa_dh
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 5.440 ;
END utfa_dh

END LIBRARY
