# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_inv_4
  CLASS CORE ;
  FOREIGN xl_inv_4 ;
  ORIGIN 0 0 ;
  SIZE 2.3 BY 4.08 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.625 0.77 0.795 1.64 ;
        RECT 0.625 1.64 1.485 1.97 ;
        RECT 0.625 1.97 0.795 3.185 ;
        RECT 1.485 0.77 1.655 3.185 ;
    END
  END Y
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
      RECT 0.195 0.085 0.365 1.44 ;
      RECT 0.195 2.175 0.365 3.995 ;
      RECT 1.055 0.085 1.225 1.44 ;
      RECT 1.055 2.175 1.225 3.995 ;
      RECT 1.915 0.085 2.085 1.44 ;
      RECT 1.915 2.175 2.085 3.995 ;
  END
END xl_inv_4

END LIBRARY
