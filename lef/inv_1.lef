VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_1 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE HatchSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.115 0.385 1.645 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.05 0.735 1.345 0.945 ;
        RECT 1.075 0.5 1.235 0.735 ;
        RECT 1.075 0.945 1.235 2.86 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 1.44 3.51 ;
        RECT 0.565 2.26 0.725 3.21 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.44 0.15 ;
        RECT 0.565 0.15 0.725 0.76 ;
    END
  END VSS
END inv_1
END LIBRARY
