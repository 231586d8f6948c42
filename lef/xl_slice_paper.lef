# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_slice_paper
  CLASS BLOCK ;
  FOREIGN xl_slice_paper ;
  ORIGIN 0 0 ;
  SIZE 13.8 BY 8.16 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.525 1.535 11.895 1.865 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.905 2.215 12.355 2.545 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.525 6.295 12.815 6.625 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.905 5.615 9.595 5.945 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.665 4.255 7.755 4.585 ;
    END
  END CLK
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.885 2.895 3.615 3.225 ;
    END
  END G
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.97 1.74 7.29 2 ;
    END
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 8.74 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 13.8 0.24 ;
        RECT 9.54 0.24 13.46 1.445 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0 -0.085 8.74 0.085 ;
      RECT 0 3.995 7.555 4.165 ;
      RECT 0 8.075 8.74 8.245 ;
      RECT 0.145 0.085 0.315 1.025 ;
      RECT 0.145 3.055 0.315 3.995 ;
      RECT 0.145 4.165 0.315 5.105 ;
      RECT 0.145 7.135 0.315 8.075 ;
      RECT 0.605 1.64 0.865 1.97 ;
      RECT 0.605 6.19 0.865 6.52 ;
      RECT 0.655 0.085 0.825 1.44 ;
      RECT 0.655 2.175 0.825 3.995 ;
      RECT 0.655 4.165 0.825 5.985 ;
      RECT 0.655 6.72 0.825 8.075 ;
      RECT 1.085 0.77 1.255 3.185 ;
      RECT 1.085 4.975 1.255 7.39 ;
      RECT 1.985 1.64 2.245 1.97 ;
      RECT 1.985 6.19 2.245 6.52 ;
      RECT 2.035 0.085 2.205 1.44 ;
      RECT 2.035 2.175 2.205 3.995 ;
      RECT 2.035 4.165 2.205 5.985 ;
      RECT 2.035 6.72 2.205 8.075 ;
      RECT 2.465 0.77 2.635 3.185 ;
      RECT 2.465 4.975 2.635 7.39 ;
      RECT 3.365 0.34 3.625 0.68 ;
      RECT 3.415 0.85 3.585 2.095 ;
      RECT 3.415 2.095 3.585 3.31 ;
      RECT 3.585 2.095 4.635 2.265 ;
      RECT 3.825 1.445 4.405 1.785 ;
      RECT 3.845 0.085 4.015 1.18 ;
      RECT 3.845 2.64 4.015 3.995 ;
      RECT 4.635 0.85 4.805 1.18 ;
      RECT 4.635 1.615 5.015 1.785 ;
      RECT 4.635 1.785 4.805 2.265 ;
      RECT 4.635 2.64 4.805 3.31 ;
      RECT 4.745 7.225 5.265 7.395 ;
      RECT 4.795 4.165 4.965 5.985 ;
      RECT 5.035 2.095 5.855 2.265 ;
      RECT 5.225 4.975 5.395 6.715 ;
      RECT 5.425 0.085 5.595 1.18 ;
      RECT 5.425 2.64 5.595 3.995 ;
      RECT 5.855 0.85 6.025 3.31 ;
      RECT 6.04 7.225 6.38 7.395 ;
      RECT 6.195 1.7 6.365 2.04 ;
      RECT 6.415 0.085 6.585 1.465 ;
      RECT 6.415 2.29 6.585 3.995 ;
      RECT 6.755 4.165 6.925 5.935 ;
      RECT 6.845 0.795 7.015 3.3 ;
      RECT 7.015 1.785 7.215 1.955 ;
      RECT 7.505 1.64 7.765 1.97 ;
      RECT 7.505 6.19 7.765 6.52 ;
      RECT 7.555 0.085 7.725 1.435 ;
      RECT 7.555 2.175 7.725 5.985 ;
      RECT 7.555 6.72 7.725 8.075 ;
      RECT 7.725 3.995 8.74 4.165 ;
      RECT 7.985 0.425 8.155 3.185 ;
      RECT 7.985 4.975 8.155 7.39 ;
      RECT 8.885 1.77 13.535 1.94 ;
      RECT 8.885 6.225 13.535 6.395 ;
      RECT 9.465 1.23 13.535 1.4 ;
      RECT 9.465 6.765 13.535 6.935 ;
      RECT 10.52 2.995 10.69 3.335 ;
      RECT 10.52 4.355 10.69 4.695 ;
      RECT 10.52 5.715 10.69 6.055 ;
      RECT 11.9 2.995 12.07 3.335 ;
      RECT 11.9 4.355 12.07 4.695 ;
      RECT 11.9 5.715 12.07 6.055 ;
      RECT 13.28 2.995 13.45 3.335 ;
      RECT 13.28 4.355 13.45 4.695 ;
      RECT 13.28 5.715 13.45 6.055 ;
    LAYER met1 ;
      RECT 0 7.92 13.8 8.4 ;
      RECT 0.53 1.595 0.85 1.855 ;
      RECT 0.53 6.305 0.85 6.565 ;
      RECT 1.01 0.89 1.33 1.15 ;
      RECT 1.01 4.97 1.33 5.23 ;
      RECT 1.91 1.755 2.23 2.015 ;
      RECT 1.91 6.145 2.23 6.405 ;
      RECT 2.39 0.725 2.71 0.985 ;
      RECT 2.39 4.93 2.71 5.19 ;
      RECT 3.29 0.465 3.61 0.725 ;
      RECT 3.75 1.57 4.07 1.83 ;
      RECT 4.605 0.87 4.835 2.95 ;
      RECT 4.67 7.18 4.99 7.44 ;
      RECT 4.835 1.755 6.425 1.985 ;
      RECT 5.15 6.18 9.13 6.44 ;
      RECT 6.05 7.175 8.23 7.44 ;
      RECT 7.43 1.755 7.75 2.015 ;
      RECT 7.91 1.725 9.13 1.985 ;
      RECT 9.54 6.72 13.46 7.92 ;
      RECT 10.19 5.82 10.765 6.08 ;
      RECT 10.445 3.1 10.765 3.16 ;
      RECT 10.445 3.16 11.11 3.3 ;
      RECT 10.445 3.3 10.765 3.36 ;
      RECT 10.445 4.46 10.97 4.72 ;
      RECT 11.11 3.1 11.43 3.36 ;
      RECT 11.57 5.82 12.145 6.08 ;
      RECT 11.825 3.1 12.145 3.16 ;
      RECT 11.825 3.16 12.49 3.3 ;
      RECT 11.825 3.3 12.145 3.36 ;
      RECT 11.825 4.46 12.35 4.72 ;
      RECT 12.49 3.1 12.81 3.36 ;
      RECT 12.49 4.46 12.81 4.52 ;
      RECT 12.49 4.52 13.205 4.66 ;
      RECT 12.49 4.66 12.81 4.72 ;
      RECT 12.95 5.82 13.525 6.08 ;
      RECT 13.205 3.1 13.73 3.36 ;
      RECT 13.205 4.46 13.525 4.72 ;
    LAYER met2 ;
      RECT 0.09 3.895 0.37 7.325 ;
      RECT 0.55 1.515 0.83 1.91 ;
      RECT 0.55 6.25 0.83 6.645 ;
      RECT 1.03 0.835 1.31 1.205 ;
      RECT 1.03 4.915 1.31 5.285 ;
      RECT 1.93 1.7 2.21 2.565 ;
      RECT 1.93 5.595 2.21 6.46 ;
      RECT 2.41 0.155 2.69 1.04 ;
      RECT 2.41 3.555 2.69 5.245 ;
      RECT 3.31 0.41 3.59 3.245 ;
      RECT 3.77 1.515 4.05 8.005 ;
      RECT 4.69 4.235 4.97 7.495 ;
      RECT 7.45 1.7 7.73 4.605 ;
      RECT 7.93 7.12 8.21 8.005 ;
      RECT 9.29 0 9.57 8.16 ;
      RECT 9.75 0 10.03 8.16 ;
      RECT 10.21 0 10.49 8.16 ;
      RECT 10.67 0 10.95 8.16 ;
      RECT 11.13 0 11.41 8.16 ;
      RECT 11.59 0 11.87 8.16 ;
      RECT 12.05 0 12.33 8.16 ;
      RECT 12.51 0 12.79 8.16 ;
      RECT 12.97 0 13.25 8.16 ;
      RECT 13.43 0 13.71 8.16 ;
    LAYER met3 ;
      RECT 0.065 6.975 10.975 7.305 ;
      RECT 1.005 0.855 13.735 1.185 ;
      RECT 1.005 4.935 10.515 5.265 ;
      RECT 2.385 0.175 13.275 0.505 ;
      RECT 2.385 3.575 11.435 3.905 ;
      RECT 3.745 7.655 8.235 7.985 ;
  END
END xl_slice_paper

END LIBRARY
