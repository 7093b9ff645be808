VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tgff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tgff_1 0 0 ;
  SIZE 11.04 BY 3.36 ;
  SYMMETRY X Y ;
  SITE HatchSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.115 0.385 1.645 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.215 1.575 9.505 1.785 ;
        RECT 9.28 1.37 9.44 1.575 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.6 0.5 10.76 2.86 ;
        RECT 10.76 0.735 10.945 0.945 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 11.04 3.51 ;
        RECT 0.18 2.6 0.34 3.21 ;
        RECT 10.09 2.26 10.25 3.21 ;
        RECT 3.86 2.6 4.02 3.21 ;
        RECT 7.54 2.6 7.7 3.21 ;
        RECT 9.07 2.6 9.23 3.21 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 11.04 0.15 ;
        RECT 0.18 0.15 0.34 0.76 ;
        RECT 10.09 0.15 10.25 0.76 ;
        RECT 3.86 0.15 4.02 0.76 ;
        RECT 7.54 0.15 7.7 0.76 ;
        RECT 9.07 0.15 9.23 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.5 0.85 0.55 ;
      RECT 0.69 0.55 1.2 0.71 ;
      RECT 0.69 0.71 0.85 2.65 ;
      RECT 0.69 2.65 1.2 2.81 ;
      RECT 0.69 2.81 0.85 2.86 ;
      RECT 1.06 0.94 9.73 1.1 ;
      RECT 1.06 1.1 1.22 1.54 ;
      RECT 1.2 0.5 1.36 0.76 ;
      RECT 1.2 2.6 1.36 2.86 ;
      RECT 1.71 0.5 1.87 0.55 ;
      RECT 1.71 0.55 2.265 0.71 ;
      RECT 1.71 0.71 1.87 0.76 ;
      RECT 1.71 2.6 1.87 2.65 ;
      RECT 1.71 2.65 2.265 2.81 ;
      RECT 1.71 2.81 1.87 2.86 ;
      RECT 1.85 1.46 2.01 1.9 ;
      RECT 1.85 1.9 8.495 2.06 ;
      RECT 10.1 1.285 10.39 1.715 ;
      RECT 2.19 1.28 2.35 1.9 ;
      RECT 2.265 0.345 2.555 0.735 ;
      RECT 2.265 2.625 2.555 3.015 ;
      RECT 2.33 0.735 2.49 0.76 ;
      RECT 2.33 2.6 2.49 2.625 ;
      RECT 2.84 0.5 3 0.55 ;
      RECT 2.84 0.55 3.35 0.71 ;
      RECT 2.84 0.71 3 0.76 ;
      RECT 2.84 2.6 3 2.65 ;
      RECT 2.84 2.65 3.35 2.81 ;
      RECT 2.84 2.81 3 2.86 ;
      RECT 2.98 1.1 3.14 1.72 ;
      RECT 3.35 0.5 3.51 0.76 ;
      RECT 3.35 2.6 3.51 2.86 ;
      RECT 3.54 1.285 3.83 1.715 ;
      RECT 4.05 1.285 4.34 1.715 ;
      RECT 4.37 0.5 4.53 0.55 ;
      RECT 4.37 0.55 4.815 0.71 ;
      RECT 4.37 0.71 4.53 0.76 ;
      RECT 4.37 2.6 4.53 2.65 ;
      RECT 4.37 2.65 4.815 2.81 ;
      RECT 4.37 2.81 4.53 2.86 ;
      RECT 4.74 1.28 4.9 1.9 ;
      RECT 4.815 0.345 5.105 0.735 ;
      RECT 4.815 2.625 5.105 3.015 ;
      RECT 4.88 0.735 5.04 0.76 ;
      RECT 4.88 2.6 5.04 2.625 ;
      RECT 5.39 0.5 5.55 0.55 ;
      RECT 5.39 0.55 5.945 0.71 ;
      RECT 5.39 0.71 5.55 0.76 ;
      RECT 5.39 2.6 5.55 2.65 ;
      RECT 5.39 2.65 5.945 2.81 ;
      RECT 5.39 2.81 5.55 2.86 ;
      RECT 5.53 1.1 5.69 1.72 ;
      RECT 5.87 1.1 6.03 1.54 ;
      RECT 5.945 0.345 6.235 0.735 ;
      RECT 5.945 2.625 6.235 3.015 ;
      RECT 6.01 0.735 6.17 0.76 ;
      RECT 6.01 2.6 6.17 2.625 ;
      RECT 6.52 0.5 6.68 0.55 ;
      RECT 6.52 0.55 7.03 0.71 ;
      RECT 6.52 0.71 6.68 0.76 ;
      RECT 6.52 2.6 6.68 2.65 ;
      RECT 6.52 2.65 7.03 2.81 ;
      RECT 6.52 2.81 6.68 2.86 ;
      RECT 6.66 1.46 6.82 1.9 ;
      RECT 7.03 0.5 7.19 0.76 ;
      RECT 7.03 2.6 7.19 2.86 ;
      RECT 7.105 1.285 7.395 1.715 ;
      RECT 7.615 1.285 7.905 1.715 ;
      RECT 8.025 0.345 8.315 0.735 ;
      RECT 8.025 2.625 8.315 3.015 ;
      RECT 8.05 0.735 8.21 0.76 ;
      RECT 8.05 2.6 8.21 2.625 ;
      RECT 8.495 0.345 8.785 0.735 ;
      RECT 8.495 1.875 8.785 2.085 ;
      RECT 8.56 0.735 8.72 0.76 ;
      RECT 8.56 1.1 8.72 1.63 ;
      RECT 8.56 2.085 8.72 2.86 ;
      RECT 9.58 0.5 9.74 0.76 ;
      RECT 9.58 2.6 9.74 2.86 ;
      RECT 9.73 0.76 9.89 2.6 ;
      RECT 9.74 0.55 9.89 0.76 ;
      RECT 9.74 2.6 9.89 2.81 ;
    LAYER Metal2 ;
      RECT 10.145 1.355 10.345 3.25 ;
      RECT 2.31 0.11 4.095 0.31 ;
      RECT 2.31 0.31 2.51 2.875 ;
      RECT 3.585 1.355 3.785 3.05 ;
      RECT 3.585 3.05 5.06 3.25 ;
      RECT 4.095 0.11 4.295 1.645 ;
      RECT 4.86 0.485 5.06 3.05 ;
      RECT 5.99 0.11 7.66 0.31 ;
      RECT 5.99 0.31 6.19 2.875 ;
      RECT 7.15 1.355 7.35 3.05 ;
      RECT 7.15 3.05 10.145 3.25 ;
      RECT 7.66 0.11 7.86 1.645 ;
      RECT 8.07 0.485 8.27 3.05 ;
      RECT 8.54 0.485 8.74 2.125 ;
  END
END tgff_1
END LIBRARY
