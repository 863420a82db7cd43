# Test input: a macro with no SIZE statement
VERSION 5.7 ;
MACRO sdl_and2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE DoubleSite ;
END sdl_and2_1
END LIBRARY
