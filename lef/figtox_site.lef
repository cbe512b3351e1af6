VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE FigtoxHvSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.88 ;
END FigtoxHvSite

END LIBRARY
