# Test input: broken geometry statements and an outline off the site grid
VERSION 5.7 ;
MACRO access_garbled_short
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
        RECT 0.140 1.580 0.340 ;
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
END access_garbled_short
MACRO access_garbled_letter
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
        RECT 0.140 1.580 0.34O 2.200 ;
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
END access_garbled_letter
MACRO access_polygon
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
        POLYGON 0.140 1.580 0.340 1.580 0.340 2.200 ;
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
END access_polygon
MACRO access_off_site
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.965 BY 7.560 ;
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
END access_off_site
END LIBRARY
