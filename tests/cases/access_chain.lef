# Test input: OBS joined to pin A through another OBS rectangle, and the same OBS 5 nm apart
VERSION 5.7 ;
MACRO access_chain_joined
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
      LAYER Metal1 ;
        RECT 0.340 1.200 0.560 2.200 ;
        RECT 0.140 1.200 0.340 1.400 ;
  END
END access_chain_joined
MACRO access_chain_apart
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
      LAYER Metal1 ;
        RECT 0.340 1.200 0.560 2.200 ;
        RECT 0.140 1.200 0.335 1.400 ;
  END
END access_chain_apart
END LIBRARY
