# acff_1's LEF as hatch_sizer.layout.lef wrote it at commit d0c883c, kept for tests/test_access.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO acff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN acff_1 0 0 ;
  SIZE 9.12 BY 3.36 ;
  SYMMETRY X Y ;
  SITE HatchSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.875 1.37 2.975 1.63 ;
        RECT 2.975 1.355 3.265 1.825 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.355 2.305 1.825 ;
        RECT 2.015 2.175 2.305 2.385 ;
        RECT 2.08 1.825 2.24 2.175 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.6 0.735 9.025 0.945 ;
        RECT 8.625 0.5 8.785 0.735 ;
        RECT 8.625 0.945 8.785 2.86 ;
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
        RECT 3.045 2.6 3.205 3.21 ;
        RECT 6.325 2.6 6.485 3.21 ;
        RECT 8.115 2.6 8.275 3.21 ;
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
        RECT 3.045 0.15 3.205 0.76 ;
        RECT 6.325 0.15 6.485 0.76 ;
        RECT 8.115 0.15 8.275 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 1.355 0.365 1.645 ;
      RECT 0.365 1.42 0.595 1.58 ;
      RECT 0.625 0.525 0.915 0.735 ;
      RECT 0.625 2.625 0.915 2.835 ;
      RECT 0.69 0.33 0.85 0.525 ;
      RECT 0.69 0.735 0.85 0.76 ;
      RECT 0.69 2.6 0.85 2.625 ;
      RECT 0.69 2.835 0.85 3.03 ;
      RECT 1.01 0.97 1.72 1.13 ;
      RECT 1.01 1.13 1.17 1.63 ;
      RECT 1.265 0.525 1.555 0.735 ;
      RECT 1.265 2.625 1.555 2.835 ;
      RECT 1.33 0.33 1.49 0.525 ;
      RECT 1.33 0.735 1.49 0.76 ;
      RECT 1.33 2.6 1.49 2.625 ;
      RECT 1.33 2.835 1.49 3.03 ;
      RECT 1.72 0.945 2.01 1.155 ;
      RECT 1.775 0.525 2.065 0.735 ;
      RECT 1.84 0.33 2 0.525 ;
      RECT 1.84 0.735 2 0.76 ;
      RECT 1.84 2.6 2 2.65 ;
      RECT 1.84 2.65 2.535 2.81 ;
      RECT 1.84 2.81 2 2.86 ;
      RECT 2.51 2.135 2.72 2.425 ;
      RECT 2.535 0.5 2.695 2.135 ;
      RECT 2.535 2.425 2.695 2.86 ;
      RECT 3.53 0.905 3.74 1.195 ;
      RECT 3.555 0.5 3.715 0.905 ;
      RECT 3.555 1.195 3.715 2.65 ;
      RECT 3.555 2.65 4.665 2.81 ;
      RECT 3.555 2.81 3.715 2.86 ;
      RECT 3.895 0.485 4.105 0.775 ;
      RECT 3.92 0.775 4.08 2.2 ;
      RECT 3.92 2.2 8.285 2.36 ;
      RECT 4.26 1.355 4.47 1.645 ;
      RECT 4.285 1.645 4.445 1.835 ;
      RECT 4.285 1.835 5.495 1.995 ;
      RECT 4.665 0.5 4.825 0.97 ;
      RECT 4.665 0.97 7.795 1.13 ;
      RECT 4.665 2.6 4.825 2.86 ;
      RECT 4.695 1.355 4.905 1.645 ;
      RECT 4.905 1.37 4.925 1.63 ;
      RECT 4.925 1.42 5.23 1.58 ;
      RECT 5.11 0.525 5.4 0.735 ;
      RECT 5.11 2.625 5.4 2.835 ;
      RECT 5.175 0.33 5.335 0.525 ;
      RECT 5.175 0.735 5.335 0.76 ;
      RECT 5.175 2.6 5.335 2.625 ;
      RECT 5.175 2.835 5.335 3.03 ;
      RECT 5.495 1.37 5.655 1.995 ;
      RECT 5.75 0.525 6.04 0.735 ;
      RECT 5.75 2.625 6.04 2.835 ;
      RECT 5.815 0.33 5.975 0.525 ;
      RECT 5.815 0.735 5.975 0.76 ;
      RECT 5.815 2.6 5.975 2.625 ;
      RECT 5.815 2.835 5.975 3.03 ;
      RECT 6.07 1.42 6.185 1.58 ;
      RECT 6.185 1.37 6.245 1.63 ;
      RECT 6.245 1.355 6.455 1.645 ;
      RECT 6.665 1.37 6.825 2.2 ;
      RECT 6.9 0.525 7.19 0.735 ;
      RECT 6.9 0.945 7.19 0.97 ;
      RECT 6.9 1.13 7.19 1.155 ;
      RECT 6.9 2.625 7.19 2.835 ;
      RECT 6.965 0.33 7.125 0.525 ;
      RECT 6.965 0.735 7.125 0.76 ;
      RECT 6.965 2.6 7.125 2.625 ;
      RECT 6.965 2.835 7.125 3.03 ;
      RECT 7.41 0.525 7.7 0.735 ;
      RECT 7.41 2.175 7.7 2.2 ;
      RECT 7.41 2.36 7.7 2.385 ;
      RECT 7.41 2.625 7.7 2.835 ;
      RECT 7.475 0.33 7.635 0.525 ;
      RECT 7.475 0.735 7.635 0.76 ;
      RECT 7.475 2.6 7.635 2.625 ;
      RECT 7.475 2.835 7.635 3.03 ;
      RECT 7.795 0.97 7.955 1.63 ;
      RECT 8.285 1.37 8.445 2.36 ;
    LAYER Metal2 ;
      RECT 0.16 0.105 5.155 0.305 ;
      RECT 0.16 0.305 0.36 1.645 ;
      RECT 0.625 0.53 0.915 0.73 ;
      RECT 0.625 2.63 0.915 2.83 ;
      RECT 0.67 0.73 0.87 2.63 ;
      RECT 1.265 0.53 1.555 0.73 ;
      RECT 1.265 2.63 1.555 2.83 ;
      RECT 1.31 0.73 1.51 2.63 ;
      RECT 1.31 2.83 1.51 3.055 ;
      RECT 1.31 3.055 6.25 3.255 ;
      RECT 1.72 0.95 3.78 1.15 ;
      RECT 1.775 0.53 4.145 0.73 ;
      RECT 2.06 2.135 2.26 2.59 ;
      RECT 2.06 2.59 4.7 2.79 ;
      RECT 2.47 2.18 4.265 2.38 ;
      RECT 4.265 1.355 4.465 2.38 ;
      RECT 4.7 1.355 4.9 2.79 ;
      RECT 5.11 0.53 5.4 0.73 ;
      RECT 5.11 2.63 5.4 2.83 ;
      RECT 5.155 0.105 5.355 0.53 ;
      RECT 5.155 0.73 5.355 2.63 ;
      RECT 5.75 0.53 6.04 0.73 ;
      RECT 5.75 2.63 6.04 2.83 ;
      RECT 5.795 0.73 5.995 2.63 ;
      RECT 6.25 1.355 6.45 3.255 ;
      RECT 6.9 0.53 7.19 0.73 ;
      RECT 6.9 2.63 7.19 2.83 ;
      RECT 6.945 0.73 7.145 2.63 ;
      RECT 7.41 0.53 7.7 0.73 ;
      RECT 7.41 2.63 7.7 2.83 ;
      RECT 7.455 0.73 7.655 2.63 ;
  END
END acff_1
END LIBRARY
