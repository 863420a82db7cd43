# Test input: a site whose size is not a number
VERSION 5.8 ;
SITE DoubleSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY seven ;
END DoubleSite
END LIBRARY
