# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_pload_1
  CLASS CORE ;
  FOREIGN xl_pload_1 ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE xl12 ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 2.49 ;
    END
  END X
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
      RECT 0.245 0.085 0.415 1.7 ;
      RECT 0.605 3.29 0.775 3.995 ;
  END
END xl_pload_1

END LIBRARY
