# Test input: a Metal2 shape 0.205 and 0.21 um above the Via1 pad of pin A at (0.24,2.10)
VERSION 5.7 ;
MACRO access_pad_near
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
  OBS
      LAYER Metal2 ;
        RECT 0.140 2.405 0.340 2.800 ;
  END
END access_pad_near
MACRO access_pad_far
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
  OBS
      LAYER Metal2 ;
        RECT 0.140 2.410 0.340 2.800 ;
  END
END access_pad_far
END LIBRARY
