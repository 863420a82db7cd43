# Test input: Metal2 budgets at exactly half the tracks free and just under
VERSION 5.7 ;
MACRO access_budget_met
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
        RECT 0.140 1.000 0.340 6.000 ;
        RECT 0.620 1.000 0.820 6.000 ;
  END
END access_budget_met
MACRO access_budget_missed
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
        RECT 0.140 1.000 0.340 6.000 ;
        RECT 0.620 1.000 0.820 6.000 ;
        RECT 1.100 1.000 1.300 6.000 ;
  END
END access_budget_missed
MACRO access_budget_odd
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 2.400 7.780 ;
    END
  END VSS
  OBS
      LAYER Metal2 ;
        RECT 0.140 1.000 0.340 6.000 ;
        RECT 0.620 1.000 0.820 6.000 ;
        RECT 1.100 1.000 1.300 6.000 ;
  END
END access_budget_odd
END LIBRARY
