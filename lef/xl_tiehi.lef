# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_tiehi
  CLASS CORE ;
  FOREIGN xl_tiehi ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE xl12 ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.465 0.625 2.635 ;
        RECT 0.625 2.175 0.795 3.185 ;
    END
  END HI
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
      RECT 0.195 0.085 0.365 1.385 ;
      RECT 0.195 2.175 0.365 3.995 ;
      RECT 0.54 1.62 0.88 1.79 ;
      RECT 0.625 1.055 0.795 1.62 ;
  END
END xl_tiehi

END LIBRARY
