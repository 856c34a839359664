VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE mcml_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 18.48 ;
END mcml_site

END LIBRARY
