# Test input: a VSS stub 0.175 um beside the Via1 pad of pin A at (0.24,1.26)
VERSION 5.7 ;
MACRO access_rail_near
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.140 1.160 0.340 1.780 ;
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
        RECT 0.520 0.220 0.780 1.400 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 0.960 7.780 ;
    END
  END VSS
END access_rail_near
END LIBRARY
