VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO crowded
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crowded 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE HatchSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.575 0.865 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 1.44 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.44 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.2 0.95 1.3 1.15 ;
      RECT 0.2 2.29 1.3 2.49 ;
  END
END crowded
END LIBRARY
