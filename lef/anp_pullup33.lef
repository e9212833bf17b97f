VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO anp_pullup33
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN anp_pullup33 0.000 0.000 ;
  SIZE 80.000 BY 30.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.500 0.000 20.500 1.000 ;
      LAYER Metal2 ;
        RECT 19.500 29.000 20.500 30.000 ;
    END
  END A
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 6.500 0.000 8.500 30.000 ;
    END
  END VDDIO
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 0.000 5.500 30.000 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 80.000 30.000 ;
      LAYER Via1 ;
        RECT 0.000 0.000 80.000 30.000 ;
      LAYER Metal2 ;
        RECT 14.710 1.320 14.910 2.185 ;
        RECT 18.100 0.820 18.300 2.775 ;
        RECT 20.740 0.820 20.940 3.270 ;
        RECT 19.500 1.000 20.500 29.000 ;
  END
END anp_pullup33

END LIBRARY
