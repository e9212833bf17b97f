VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO anp_keeper33
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN anp_keeper33 0.000 0.000 ;
  SIZE 80.000 BY 35.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.500 0.000 20.500 1.000 ;
      LAYER Metal2 ;
        RECT 19.500 34.000 20.500 35.000 ;
    END
  END A
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.825 0.000 40.125 1.000 ;
      LAYER Metal2 ;
        RECT 39.825 34.000 40.125 35.000 ;
    END
  END S
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 6.500 0.000 8.500 35.000 ;
    END
  END VDDIO
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 0.000 5.500 35.000 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 80.000 35.000 ;
      LAYER Via1 ;
        RECT 0.000 0.000 80.000 35.000 ;
      LAYER Metal2 ;
        RECT 13.670 3.635 13.870 4.490 ;
        RECT 14.940 2.835 15.140 4.490 ;
        RECT 15.430 2.240 15.630 5.490 ;
        RECT 16.730 2.835 16.930 5.490 ;
        RECT 17.520 2.340 17.720 5.990 ;
        RECT 20.740 4.700 20.940 6.555 ;
        RECT 21.930 4.200 22.130 7.145 ;
        RECT 24.130 5.200 24.330 7.145 ;
        RECT 22.370 5.200 22.570 7.650 ;
        RECT 24.920 5.700 25.120 7.720 ;
        RECT 19.500 1.000 20.500 34.000 ;
        RECT 39.825 1.000 40.125 34.000 ;
  END
END anp_keeper33

END LIBRARY
