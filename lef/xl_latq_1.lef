# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_latq_1
  CLASS CORE ;
  FOREIGN xl_latq_1 ;
  ORIGIN 0 0 ;
  SIZE 4.14 BY 4.08 ;
  SYMMETRY X Y ;
  SITE xl12 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 1.185 1.785 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.34 0.405 0.68 ;
    END
  END G
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.625 0.795 3.795 3.3 ;
        RECT 3.795 1.785 3.995 1.955 ;
    END
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 4.14 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 4.14 0.24 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0 -0.085 4.14 0.085 ;
      RECT 0 3.995 4.14 4.165 ;
      RECT 0.195 0.85 0.365 2.095 ;
      RECT 0.195 2.095 0.365 3.31 ;
      RECT 0.365 2.095 1.415 2.265 ;
      RECT 0.625 0.085 0.795 1.18 ;
      RECT 0.625 2.64 0.795 3.995 ;
      RECT 1.415 0.85 1.585 1.18 ;
      RECT 1.415 1.615 1.795 1.785 ;
      RECT 1.415 1.785 1.585 2.265 ;
      RECT 1.415 2.64 1.585 3.31 ;
      RECT 1.815 2.095 2.635 2.265 ;
      RECT 2.205 0.085 2.375 1.18 ;
      RECT 2.205 2.64 2.375 3.995 ;
      RECT 2.635 0.85 2.805 3.31 ;
      RECT 2.975 1.7 3.145 2.04 ;
      RECT 3.195 0.085 3.365 1.465 ;
      RECT 3.195 2.29 3.365 3.995 ;
    LAYER met1 ;
      RECT 1.385 0.87 1.615 2.95 ;
      RECT 1.615 1.755 3.205 1.985 ;
  END
END xl_latq_1

END LIBRARY
