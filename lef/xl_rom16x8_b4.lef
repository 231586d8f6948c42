# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_rom16x8_b4
  CLASS BLOCK ;
  FOREIGN xl_rom16x8_b4 ;
  ORIGIN 0 0 ;
  SIZE 13.8 BY 8.16 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.67 0 10.95 8.16 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.21 0 10.49 8.16 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.53 0 6.81 8.16 ;
      LAYER met2 ;
        RECT 11.13 0 11.41 8.16 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.37 0 8.65 8.16 ;
      LAYER met2 ;
        RECT 12.97 0 13.25 8.16 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.99 0 7.27 8.16 ;
      LAYER met2 ;
        RECT 11.59 0 11.87 8.16 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.91 0 8.19 8.16 ;
      LAYER met2 ;
        RECT 12.51 0 12.79 8.16 ;
    END
  END C_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.29 0 9.57 8.16 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.45 0 7.73 8.16 ;
      LAYER met2 ;
        RECT 12.05 0 12.33 8.16 ;
    END
  END D_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.47 0 1.75 8.16 ;
    END
  END CLK
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.55 0 0.83 8.16 ;
    END
  END G
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.21 1.74 4.53 2 ;
    END
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 5.98 4.32 ;
      LAYER met2 ;
        RECT 9.75 0 10.03 8.16 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 13.8 0.24 ;
        RECT 6.78 0.24 10.7 2.12 ;
        RECT 13.41 0.24 13.73 0.37 ;
      LAYER met2 ;
        RECT 8.83 0 9.11 8.16 ;
      LAYER met2 ;
        RECT 13.43 0 13.71 8.16 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0 -0.085 5.98 0.085 ;
      RECT 0 3.995 4.795 4.165 ;
      RECT 0 8.075 5.98 8.245 ;
      RECT 0.145 0.085 0.315 1.025 ;
      RECT 0.145 3.055 0.315 3.995 ;
      RECT 0.145 4.165 0.315 5.105 ;
      RECT 0.145 7.135 0.315 8.075 ;
      RECT 0.605 0.34 0.865 0.68 ;
      RECT 0.655 0.85 0.825 2.095 ;
      RECT 0.655 2.095 0.825 3.31 ;
      RECT 0.825 2.095 1.875 2.265 ;
      RECT 1.065 1.445 1.645 1.785 ;
      RECT 1.085 0.085 1.255 1.18 ;
      RECT 1.085 2.64 1.255 3.995 ;
      RECT 1.525 7.225 2.045 7.395 ;
      RECT 1.575 4.165 1.745 5.985 ;
      RECT 1.875 0.85 2.045 1.18 ;
      RECT 1.875 1.615 2.255 1.785 ;
      RECT 1.875 1.785 2.045 2.265 ;
      RECT 1.875 2.64 2.045 3.31 ;
      RECT 2.005 4.975 2.175 6.715 ;
      RECT 2.275 2.095 3.095 2.265 ;
      RECT 2.665 0.085 2.835 1.18 ;
      RECT 2.665 2.64 2.835 3.995 ;
      RECT 2.82 7.225 3.16 7.395 ;
      RECT 3.095 0.85 3.265 3.31 ;
      RECT 3.435 1.7 3.605 2.04 ;
      RECT 3.535 4.165 3.705 5.935 ;
      RECT 3.655 0.085 3.825 1.465 ;
      RECT 3.655 2.29 3.825 3.995 ;
      RECT 4.085 0.795 4.255 3.3 ;
      RECT 4.255 1.785 4.455 1.955 ;
      RECT 4.745 1.64 5.005 1.97 ;
      RECT 4.745 6.19 5.005 6.52 ;
      RECT 4.795 0.085 4.965 1.435 ;
      RECT 4.795 2.175 4.965 5.985 ;
      RECT 4.795 6.72 4.965 8.075 ;
      RECT 4.965 3.995 5.98 4.165 ;
      RECT 5.225 0.425 5.395 3.185 ;
      RECT 5.225 4.975 5.395 7.39 ;
      RECT 6.125 2.445 10.775 2.615 ;
      RECT 6.125 5.54 10.775 5.71 ;
      RECT 6.705 1.905 10.775 2.075 ;
      RECT 6.705 6.08 10.775 6.25 ;
      RECT 7.76 3.67 7.93 4.01 ;
      RECT 7.76 5.03 7.93 5.37 ;
      RECT 9.14 3.145 9.31 4.01 ;
      RECT 9.14 5.03 9.31 5.37 ;
      RECT 10.52 3.145 10.69 4.01 ;
      RECT 10.52 4.505 10.69 5.37 ;
    LAYER met1 ;
      RECT 0 7.92 13.8 8.4 ;
      RECT 0.53 0.38 0.85 0.64 ;
      RECT 0.99 1.57 1.31 1.83 ;
      RECT 1.45 7.18 1.77 7.44 ;
      RECT 1.845 0.87 2.075 2.95 ;
      RECT 1.93 6.16 6.05 6.42 ;
      RECT 2.075 1.755 3.665 1.985 ;
      RECT 2.83 7.175 5.47 7.44 ;
      RECT 4.67 1.595 4.99 1.855 ;
      RECT 5.15 1.74 6.05 2 ;
      RECT 6.05 1.74 6.37 2.66 ;
      RECT 6.05 5.495 6.37 6.42 ;
      RECT 6.78 6.035 10.7 7.92 ;
      RECT 6.97 5.14 7.29 5.2 ;
      RECT 6.97 5.2 9.065 5.34 ;
      RECT 6.97 5.34 7.29 5.4 ;
      RECT 7.685 3.78 8.005 3.84 ;
      RECT 7.685 3.84 9.27 3.98 ;
      RECT 7.685 3.98 8.005 4.04 ;
      RECT 7.685 5.14 8.005 5.2 ;
      RECT 7.685 5.34 8.005 5.4 ;
      RECT 9.065 3.1 9.385 3.16 ;
      RECT 9.065 3.16 11.11 3.3 ;
      RECT 9.065 3.3 9.385 3.36 ;
      RECT 9.065 5.14 9.385 5.4 ;
      RECT 9.27 3.78 9.59 4.04 ;
      RECT 9.27 4.46 9.59 4.52 ;
      RECT 9.27 4.52 10.445 4.66 ;
      RECT 9.27 4.66 9.59 4.72 ;
      RECT 10.445 3.1 10.765 3.16 ;
      RECT 10.445 3.3 10.765 3.36 ;
      RECT 10.445 4.46 10.765 4.72 ;
      RECT 11.11 3.1 11.43 3.36 ;
      RECT 13.41 7.79 13.73 7.92 ;
    LAYER met2 ;
      RECT 1.01 1.515 1.29 4.605 ;
      RECT 4.69 1.515 4.97 1.91 ;
      RECT 5.17 4.235 5.45 7.49 ;
      RECT 5.61 3.555 5.89 4.265 ;
    LAYER met3 ;
      RECT 0.985 4.255 5.475 4.585 ;
      RECT 1.445 1.535 4.995 1.865 ;
      RECT 5.585 3.575 10.055 3.905 ;
  END
END xl_rom16x8_b4

END LIBRARY
