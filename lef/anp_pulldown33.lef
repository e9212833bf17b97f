VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO anp_pulldown33
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN anp_pulldown33 0.000 0.000 ;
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
        RECT 14.780 3.635 14.980 4.490 ;
        RECT 20.740 2.240 20.940 4.490 ;
        RECT 18.150 2.835 18.350 4.990 ;
        RECT 19.500 1.000 20.500 29.000 ;
  END
END anp_pulldown33

END LIBRARY
