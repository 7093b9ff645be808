VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO acssff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN acssff_1 0 0 ;
  SIZE 9.12 BY 3.36 ;
  SYMMETRY X Y ;
  SITE HatchSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.355 2.785 1.825 ;
      LAYER Metal2 ;
        RECT 2.27 1.58 3.01 1.78 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.355 1.825 1.825 ;
        RECT 1.535 2.175 1.825 2.385 ;
        RECT 1.6 1.825 1.76 2.175 ;
        RECT 4.53 1.355 4.74 1.645 ;
        RECT 4.74 1.42 5.02 1.58 ;
      LAYER Metal2 ;
        RECT 1.58 2.135 1.78 2.59 ;
        RECT 1.58 2.59 4.49 2.79 ;
        RECT 4.49 2.18 4.535 2.79 ;
        RECT 4.535 1.355 4.735 2.38 ;
        RECT 4.535 2.38 4.69 2.79 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.735 0.735 9.025 0.945 ;
        RECT 8.775 0.5 8.935 0.735 ;
        RECT 8.775 0.945 8.935 2.86 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 9.12 3.51 ;
        RECT 0.18 2.6 0.34 3.21 ;
        RECT 2.86 2.6 3.02 3.21 ;
        RECT 6.115 2.6 6.275 3.21 ;
        RECT 8.265 2.6 8.425 3.21 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 9.12 0.15 ;
        RECT 0.18 0.15 0.34 0.76 ;
        RECT 2.86 0.15 3.02 0.76 ;
        RECT 6.115 0.15 6.275 0.76 ;
        RECT 8.265 0.15 8.425 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 1.355 0.365 1.645 ;
      RECT 0.365 1.42 0.595 1.58 ;
      RECT 0.62 0.525 0.91 0.735 ;
      RECT 0.62 2.625 0.91 2.835 ;
      RECT 0.685 0.33 0.845 0.5 ;
      RECT 0.685 0.5 0.85 0.525 ;
      RECT 0.685 2.835 0.85 2.86 ;
      RECT 0.685 2.86 0.845 3.03 ;
      RECT 0.69 0.735 0.85 0.76 ;
      RECT 0.69 2.6 0.85 2.625 ;
      RECT 1.01 0.97 1.575 1.13 ;
      RECT 1.01 1.13 1.17 1.63 ;
      RECT 1.12 0.525 1.33 0.735 ;
      RECT 1.12 2.625 1.33 2.835 ;
      RECT 1.185 0.33 1.345 0.5 ;
      RECT 1.185 0.5 1.49 0.525 ;
      RECT 1.185 2.835 1.49 2.86 ;
      RECT 1.185 2.86 1.345 3.03 ;
      RECT 1.33 0.525 1.49 0.76 ;
      RECT 1.33 2.6 1.49 2.835 ;
      RECT 1.575 0.945 1.865 1.155 ;
      RECT 1.775 0.525 2.065 0.735 ;
      RECT 1.84 0.33 2 0.525 ;
      RECT 1.84 0.735 2 0.76 ;
      RECT 1.84 2.6 2 2.65 ;
      RECT 1.84 2.65 2.35 2.81 ;
      RECT 1.84 2.81 2 2.86 ;
      RECT 2.155 0.97 2.51 1.13 ;
      RECT 2.155 1.13 2.315 2.005 ;
      RECT 2.155 2.005 2.51 2.135 ;
      RECT 2.155 2.135 2.535 2.165 ;
      RECT 2.325 2.165 2.535 2.425 ;
      RECT 2.35 0.5 2.51 0.97 ;
      RECT 2.35 2.425 2.51 2.86 ;
      RECT 3.345 0.905 3.555 1.195 ;
      RECT 3.37 0.5 3.53 0.905 ;
      RECT 3.37 1.195 3.53 2.65 ;
      RECT 3.37 2.65 4.455 2.81 ;
      RECT 3.37 2.81 3.53 2.86 ;
      RECT 3.71 0.485 3.92 0.775 ;
      RECT 3.735 0.775 3.895 2.2 ;
      RECT 3.735 2.2 8.435 2.36 ;
      RECT 4.075 1.355 4.285 1.645 ;
      RECT 4.1 1.645 4.26 1.835 ;
      RECT 4.1 1.835 5.285 1.995 ;
      RECT 4.455 0.5 4.615 0.97 ;
      RECT 4.455 0.97 7.855 1.13 ;
      RECT 4.455 2.6 4.615 2.86 ;
      RECT 4.9 0.525 5.19 0.735 ;
      RECT 4.9 2.625 5.19 2.835 ;
      RECT 4.965 0.33 5.125 0.525 ;
      RECT 4.965 0.735 5.125 0.76 ;
      RECT 4.965 2.6 5.125 2.625 ;
      RECT 4.965 2.835 5.125 3.03 ;
      RECT 5.285 1.37 5.445 1.995 ;
      RECT 5.54 0.525 5.83 0.735 ;
      RECT 5.54 2.625 5.83 2.835 ;
      RECT 5.605 0.33 5.765 0.525 ;
      RECT 5.605 0.735 5.765 0.76 ;
      RECT 5.605 2.6 5.765 2.625 ;
      RECT 5.605 2.835 5.765 3.03 ;
      RECT 5.86 1.42 5.975 1.58 ;
      RECT 5.975 1.37 6.035 1.63 ;
      RECT 6.035 1.355 6.245 1.645 ;
      RECT 6.455 1.37 6.615 2.2 ;
      RECT 6.87 0.525 7.16 0.735 ;
      RECT 6.87 0.945 7.16 0.97 ;
      RECT 6.87 1.13 7.16 1.155 ;
      RECT 6.87 2.625 7.16 2.835 ;
      RECT 6.935 0.33 7.095 0.525 ;
      RECT 6.935 0.735 7.095 0.76 ;
      RECT 6.935 2.6 7.095 2.625 ;
      RECT 6.935 2.835 7.095 3.03 ;
      RECT 7.38 0.525 7.67 0.735 ;
      RECT 7.38 2.175 7.67 2.2 ;
      RECT 7.38 2.36 7.67 2.385 ;
      RECT 7.38 2.625 7.67 2.835 ;
      RECT 7.445 0.33 7.605 0.525 ;
      RECT 7.445 0.735 7.605 0.76 ;
      RECT 7.445 2.6 7.605 2.625 ;
      RECT 7.445 2.835 7.605 3.03 ;
      RECT 7.855 0.97 8.015 1.63 ;
      RECT 8.435 1.37 8.595 2.36 ;
    LAYER Metal2 ;
      RECT 0.16 0.105 4.945 0.305 ;
      RECT 0.16 0.305 0.36 1.645 ;
      RECT 0.62 0.53 0.91 0.73 ;
      RECT 0.62 2.63 0.91 2.83 ;
      RECT 0.665 0.73 0.865 2.63 ;
      RECT 1.12 0.53 1.41 0.73 ;
      RECT 1.165 0.73 1.365 3.055 ;
      RECT 1.165 3.055 6.04 3.255 ;
      RECT 1.575 0.95 3.595 1.15 ;
      RECT 1.775 0.53 3.96 0.73 ;
      RECT 2.285 2.18 4.08 2.38 ;
      RECT 4.08 1.355 4.28 2.38 ;
      RECT 4.9 0.53 5.19 0.73 ;
      RECT 4.9 2.63 5.19 2.83 ;
      RECT 4.945 0.105 5.145 0.53 ;
      RECT 4.945 0.73 5.145 2.63 ;
      RECT 5.54 0.53 5.83 0.73 ;
      RECT 5.54 2.63 5.83 2.83 ;
      RECT 5.585 0.73 5.785 2.63 ;
      RECT 6.04 1.355 6.24 3.255 ;
      RECT 6.87 0.53 7.16 0.73 ;
      RECT 6.87 2.63 7.16 2.83 ;
      RECT 6.915 0.73 7.115 2.63 ;
      RECT 7.38 0.53 7.67 0.73 ;
      RECT 7.38 2.63 7.67 2.83 ;
      RECT 7.425 0.73 7.625 2.63 ;
  END
END acssff_1
END LIBRARY
