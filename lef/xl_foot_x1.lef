# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_foot_x1
  CLASS CORE ;
  FOREIGN xl_foot_x1 ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE xl12 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.64 0.405 1.97 ;
    END
  END CLK
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.625 0.425 0.795 3.185 ;
    END
  END F
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 1.38 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 1.38 0.24 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0 -0.085 1.38 0.085 ;
      RECT 0 3.995 1.38 4.165 ;
      RECT 0.195 0.085 0.365 1.435 ;
      RECT 0.195 2.175 0.365 3.995 ;
  END
END xl_foot_x1

END LIBRARY
