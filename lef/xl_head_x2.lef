# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_head_x2
  CLASS CORE ;
  FOREIGN xl_head_x2 ;
  ORIGIN 0 0 ;
  SIZE 2.3 BY 4.08 ;
  SYMMETRY X Y ;
  SITE xl12 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.665 0.935 ;
    END
  END CLK
  PIN KB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.44 0.765 1.78 0.935 ;
    END
  END KB
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.625 1.445 1.71 1.615 ;
        RECT 0.625 1.615 0.795 3.185 ;
        RECT 1.71 1.445 1.88 2.49 ;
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
      RECT 0.195 2.175 0.365 3.995 ;
      RECT 1.055 2.175 1.225 3.995 ;
      RECT 1.71 3.29 1.88 3.995 ;
  END
END xl_head_x2

END LIBRARY
