# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_and2_1
  CLASS CORE ;
  FOREIGN xl_and2_1 ;
  ORIGIN 0 0 ;
  SIZE 2.3 BY 4.08 ;
  SYMMETRY X Y ;
  SITE xl12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.655 0.405 1.995 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.97 1.775 1.31 1.955 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.905 0.585 2.075 3.185 ;
        RECT 2.075 1.785 2.155 1.955 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 2.3 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 2.3 0.24 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0 -0.085 2.3 0.085 ;
      RECT 0 3.995 2.3 4.165 ;
      RECT 0.195 0.87 0.365 1.12 ;
      RECT 0.195 1.12 0.365 1.2 ;
      RECT 0.195 2.165 0.365 3.995 ;
      RECT 0.365 0.95 0.625 1.12 ;
      RECT 0.625 0.95 0.795 1.435 ;
      RECT 0.625 1.435 1.565 1.605 ;
      RECT 0.625 1.605 0.795 2.835 ;
      RECT 1.055 0.085 1.225 1.2 ;
      RECT 1.055 2.165 1.225 3.995 ;
      RECT 1.565 1.35 1.735 1.69 ;
  END
END xl_and2_1

END LIBRARY
