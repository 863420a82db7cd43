# Test input: Metal2 shapes 0.30 and 0.31 um to each side of the track at x = 0.72
VERSION 5.7 ;
MACRO access_track_right_030
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.440 7.780 ;
    END
  END VSS
  OBS
      LAYER Metal2 ;
        RECT 1.020 1.000 1.220 2.000 ;
  END
END access_track_right_030
MACRO access_track_right_031
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.440 7.780 ;
    END
  END VSS
  OBS
      LAYER Metal2 ;
        RECT 1.030 1.000 1.230 2.000 ;
  END
END access_track_right_031
MACRO access_track_left_030
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.440 7.780 ;
    END
  END VSS
  OBS
      LAYER Metal2 ;
        RECT 0.220 1.000 0.420 2.000 ;
  END
END access_track_left_030
MACRO access_track_left_031
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.440 7.780 ;
    END
  END VSS
  OBS
      LAYER Metal2 ;
        RECT 0.210 1.000 0.410 2.000 ;
  END
END access_track_left_031
END LIBRARY
