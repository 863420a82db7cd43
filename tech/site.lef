# Double-height site of the SDL library, two rows of the kit's CoreSite
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE DoubleSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

END LIBRARY
