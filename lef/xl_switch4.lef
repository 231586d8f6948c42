# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_switch4
  CLASS BLOCK ;
  FOREIGN xl_switch4 ;
  ORIGIN 0 0 ;
  SIZE 1.7 BY 2.38 ;
  SYMMETRY X Y ;
  PIN N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.735 1.96 0.965 2.38 ;
    END
  END N
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.28 1.415 1.7 1.645 ;
    END
  END E
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.735 0.73 0.965 1.1 ;
    END
  END S
  PIN W
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 1.415 0.42 1.645 ;
    END
  END W
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.13 1.81 1.48 2.13 ;
    END
  END G
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 0.105 1.7 0.395 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.105 1.445 0.445 1.615 ;
      RECT 0.32 0.165 1.38 0.335 ;
      RECT 0.765 0.785 0.935 1.125 ;
      RECT 0.765 1.935 0.935 2.275 ;
      RECT 1.25 1.845 1.42 2.185 ;
      RECT 1.255 1.445 1.595 1.615 ;
  END
END xl_switch4

END LIBRARY
