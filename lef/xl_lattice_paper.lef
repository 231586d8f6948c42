# written by python3 -m exlatt.build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xl_lattice_paper
  CLASS BLOCK ;
  FOREIGN xl_lattice_paper ;
  ORIGIN 0 0 ;
  SIZE 4.6 BY 6.12 ;
  SYMMETRY X Y ;
  PIN X
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.265 5.205 4.335 5.375 ;
    END
  END X
  PIN F
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.265 0.75 4.335 0.92 ;
    END
  END F
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.7 4.695 2.87 5.035 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.7 3.335 2.87 3.675 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.08 3.335 4.25 3.675 ;
      LAYER li1 ;
        RECT 2.7 1.975 2.87 2.315 ;
    END
  END C
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.08 1.975 4.25 2.315 ;
    END
  END A_N
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.08 4.695 4.25 5.035 ;
    END
  END B_N
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.32 4.695 1.49 5.035 ;
    END
  END C_N
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.32 1.975 1.49 2.315 ;
    END
  END D_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 1.32 3.335 1.49 3.675 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.265 0.21 4.335 0.38 ;
      LAYER li1 ;
        RECT 0.265 5.745 4.335 5.915 ;
    END
  END VGND
END xl_lattice_paper

END LIBRARY
