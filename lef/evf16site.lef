# evf16site, written by evf lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE evf16site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END evf16site

END LIBRARY
