# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_tielo
  CLASS CORE ;
  FOREIGN xl_tielo ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE xl12 ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.625 1.275 ;
        RECT 0.625 0.77 0.795 1.44 ;
    END
  END LO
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
      RECT 0.195 0.085 0.365 1.44 ;
      RECT 0.195 2.255 0.365 3.995 ;
      RECT 0.54 1.775 0.88 1.945 ;
      RECT 0.625 1.945 0.795 2.585 ;
  END
END xl_tielo

END LIBRARY
