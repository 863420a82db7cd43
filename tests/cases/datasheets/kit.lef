# Datasheet test case: the kit's CoreSite and sg13g2_and2_1, size alone
SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO sg13g2_and2_1
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_and2_1
