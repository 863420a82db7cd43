# Test input: a macro with no SIZE statement
VERSION 5.7 ;
MACRO access_nosize
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.140 1.580 0.340 2.200 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 0.960 7.780 ;
    END
  END VSS
END access_nosize
END LIBRARY
