# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_gate_paper
  CLASS BLOCK ;
  FOREIGN xl_gate_paper ;
  ORIGIN 0 0 ;
  SIZE 11.04 BY 8.16 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.525 1.535 9.135 1.865 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.905 2.215 9.595 2.545 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.285 2.895 10.055 3.225 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.525 6.295 6.835 6.625 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.905 4.255 4.995 4.585 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.29 7.175 5.47 7.44 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 5.98 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 11.04 0.24 ;
        RECT 6.78 0.24 10.7 1.445 ;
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
      RECT 0.605 1.64 0.865 1.97 ;
      RECT 0.605 6.19 0.865 6.52 ;
      RECT 0.655 0.085 0.825 1.44 ;
      RECT 0.655 2.175 0.825 3.995 ;
      RECT 0.655 4.165 0.825 5.985 ;
      RECT 0.655 6.72 0.825 8.075 ;
      RECT 1.085 0.77 1.255 3.185 ;
      RECT 1.085 4.975 1.255 7.39 ;
      RECT 1.985 1.64 2.245 1.97 ;
      RECT 1.985 7.225 2.505 7.395 ;
      RECT 2.035 0.085 2.205 1.44 ;
      RECT 2.035 2.175 2.205 3.995 ;
      RECT 2.035 4.165 2.205 5.985 ;
      RECT 2.465 0.77 2.635 3.185 ;
      RECT 2.465 4.975 2.635 6.715 ;
      RECT 3.28 7.225 3.62 7.395 ;
      RECT 3.365 1.64 3.625 1.97 ;
      RECT 3.415 0.085 3.585 1.44 ;
      RECT 3.415 2.175 3.585 3.995 ;
      RECT 3.845 0.77 4.015 3.185 ;
      RECT 3.995 4.165 4.165 5.935 ;
      RECT 4.745 1.64 5.005 1.97 ;
      RECT 4.745 6.19 5.005 6.52 ;
      RECT 4.795 0.085 4.965 1.435 ;
      RECT 4.795 2.175 4.965 5.985 ;
      RECT 4.795 6.72 4.965 8.075 ;
      RECT 4.965 3.995 5.98 4.165 ;
      RECT 5.225 0.425 5.395 3.185 ;
      RECT 5.225 4.975 5.395 7.39 ;
      RECT 6.125 1.77 10.775 1.94 ;
      RECT 6.125 6.225 10.775 6.395 ;
      RECT 6.705 1.23 10.775 1.4 ;
      RECT 6.705 6.765 10.775 6.935 ;
      RECT 7.76 2.995 7.93 3.335 ;
      RECT 7.76 4.355 7.93 4.695 ;
      RECT 7.76 5.715 7.93 6.055 ;
      RECT 9.14 2.995 9.31 3.335 ;
      RECT 9.14 4.355 9.31 4.695 ;
      RECT 9.14 5.715 9.31 6.055 ;
      RECT 10.52 2.995 10.69 3.335 ;
      RECT 10.52 4.355 10.69 4.695 ;
      RECT 10.52 5.715 10.69 6.055 ;
    LAYER met1 ;
      RECT 0 7.92 11.04 8.4 ;
      RECT 0.53 1.595 0.85 1.855 ;
      RECT 0.53 6.305 0.85 6.565 ;
      RECT 1.01 0.89 1.33 1.15 ;
      RECT 1.01 4.97 1.33 5.23 ;
      RECT 1.91 1.755 2.23 2.015 ;
      RECT 1.91 7.18 2.23 7.44 ;
      RECT 2.39 0.725 2.71 0.985 ;
      RECT 2.39 6.18 6.37 6.44 ;
      RECT 3.29 1.755 3.61 2.015 ;
      RECT 3.77 2.97 4.09 3.23 ;
      RECT 4.67 1.755 4.99 2.015 ;
      RECT 5.15 1.725 6.37 1.985 ;
      RECT 6.78 6.72 10.7 7.92 ;
      RECT 7.43 5.82 8.005 6.08 ;
      RECT 7.685 3.1 8.005 3.16 ;
      RECT 7.685 3.16 8.35 3.3 ;
      RECT 7.685 3.3 8.005 3.36 ;
      RECT 7.685 4.46 8.21 4.72 ;
      RECT 8.35 3.1 8.67 3.36 ;
      RECT 8.81 5.82 9.385 6.08 ;
      RECT 9.065 3.1 9.385 3.16 ;
      RECT 9.065 3.16 9.73 3.3 ;
      RECT 9.065 3.3 9.385 3.36 ;
      RECT 9.065 4.46 9.59 4.72 ;
      RECT 9.73 3.1 10.05 3.36 ;
      RECT 9.73 4.46 10.05 4.52 ;
      RECT 9.73 4.52 10.445 4.66 ;
      RECT 9.73 4.66 10.05 4.72 ;
      RECT 10.19 5.82 10.765 6.08 ;
      RECT 10.445 3.1 10.97 3.36 ;
      RECT 10.445 4.46 10.765 4.72 ;
    LAYER met2 ;
      RECT 0.09 3.895 0.37 5.965 ;
      RECT 0.55 1.515 0.83 1.91 ;
      RECT 0.55 6.25 0.83 6.645 ;
      RECT 1.03 0.835 1.31 1.205 ;
      RECT 1.03 4.915 1.31 5.285 ;
      RECT 1.93 1.7 2.21 2.565 ;
      RECT 1.93 4.235 2.21 7.495 ;
      RECT 2.41 0.155 2.69 1.04 ;
      RECT 3.31 1.7 3.59 3.245 ;
      RECT 3.79 2.915 4.07 3.925 ;
      RECT 4.69 1.7 4.97 4.605 ;
      RECT 6.53 0 6.81 8.16 ;
      RECT 6.99 0 7.27 8.16 ;
      RECT 7.45 0 7.73 8.16 ;
      RECT 7.91 0 8.19 8.16 ;
      RECT 8.37 0 8.65 8.16 ;
      RECT 8.83 0 9.11 8.16 ;
      RECT 9.29 0 9.57 8.16 ;
      RECT 9.75 0 10.03 8.16 ;
      RECT 10.21 0 10.49 8.16 ;
      RECT 10.67 0 10.95 8.16 ;
    LAYER met3 ;
      RECT 0.065 5.615 8.215 5.945 ;
      RECT 1.005 0.855 10.975 1.185 ;
      RECT 1.005 4.935 8.675 5.265 ;
      RECT 2.385 0.175 10.515 0.505 ;
      RECT 3.765 3.575 7.755 3.905 ;
  END
END xl_gate_paper

END LIBRARY
