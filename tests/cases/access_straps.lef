# Test input: Metal2 straps 2.5 nm and 5 nm off their tracks, to each side
VERSION 5.7 ;
MACRO access_strap_slack
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.920 7.780 ;
    END
  END VSS
  OBS
      LAYER Metal2 ;
        RECT 0.145 1.000 0.340 2.000 ;
        RECT 0.620 1.000 0.815 2.000 ;
  END
END access_strap_slack
MACRO access_strap_off
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.920 7.780 ;
    END
  END VSS
  OBS
      LAYER Metal2 ;
        RECT 0.150 1.000 0.340 2.000 ;
        RECT 0.620 1.000 0.810 2.000 ;
  END
END access_strap_off
END LIBRARY
