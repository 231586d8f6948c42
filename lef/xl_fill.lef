# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_fill
  CLASS CORE SPACER ;
  FOREIGN xl_fill ;
  ORIGIN 0 0 ;
  SIZE 0.46 BY 4.08 ;
  SYMMETRY X Y ;
  SITE xl12 ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 0.46 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 0.46 0.24 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0 -0.085 0.46 0.085 ;
      RECT 0 3.995 0.46 4.165 ;
  END
END xl_fill

END LIBRARY
