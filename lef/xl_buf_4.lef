# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_buf_4
  CLASS CORE ;
  FOREIGN xl_buf_4 ;
  ORIGIN 0 0 ;
  SIZE 3.68 BY 4.08 ;
  SYMMETRY X Y ;
  SITE xl12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.64 0.405 1.97 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.025 0.77 2.195 1.64 ;
        RECT 2.025 1.64 2.885 1.97 ;
        RECT 2.025 1.97 2.195 3.185 ;
        RECT 2.885 0.77 3.055 3.185 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 3.68 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 3.68 0.24 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0 -0.085 3.68 0.085 ;
      RECT 0 3.995 3.68 4.165 ;
      RECT 0.195 0.085 0.365 1.44 ;
      RECT 0.195 2.175 0.365 3.995 ;
      RECT 0.625 0.77 0.795 3.185 ;
      RECT 0.795 1.64 1.805 1.97 ;
      RECT 1.595 0.085 1.765 1.44 ;
      RECT 1.595 2.175 1.765 3.995 ;
      RECT 2.455 0.085 2.625 1.44 ;
      RECT 2.455 2.175 2.625 3.995 ;
      RECT 3.315 0.085 3.485 1.44 ;
      RECT 3.315 2.175 3.485 3.995 ;
  END
END xl_buf_4

END LIBRARY
