# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_clkbuf_2
  CLASS CORE ;
  FOREIGN xl_clkbuf_2 ;
  ORIGIN 0 0 ;
  SIZE 2.76 BY 4.08 ;
  SYMMETRY X Y ;
  SITE xl12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.665 0.405 1.995 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.965 1.055 2.135 3.505 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 2.76 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 2.76 0.24 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0 -0.085 2.76 0.085 ;
      RECT 0 3.995 2.76 4.165 ;
      RECT 0.195 0.085 0.365 1.355 ;
      RECT 0.195 2.305 0.365 3.995 ;
      RECT 0.625 1.025 0.795 3.655 ;
      RECT 0.795 1.605 1.745 1.935 ;
      RECT 1.535 0.085 1.705 1.385 ;
      RECT 1.535 2.155 1.705 3.995 ;
      RECT 2.395 0.085 2.565 1.385 ;
      RECT 2.395 2.155 2.565 3.995 ;
  END
END xl_clkbuf_2

END LIBRARY
