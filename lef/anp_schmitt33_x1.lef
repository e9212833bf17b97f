VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO anp_schmitt33_x1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN anp_schmitt33_x1 0.000 0.000 ;
  SIZE 80.000 BY 45.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.500 0.000 20.500 1.000 ;
      LAYER Metal2 ;
        RECT 19.500 44.000 20.500 45.000 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.825 44.000 40.125 45.000 ;
    END
  END Y
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 6.500 0.000 8.500 45.000 ;
    END
  END VDDIO
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 0.000 5.500 45.000 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 80.000 45.000 ;
      LAYER Via1 ;
        RECT 0.000 0.000 80.000 45.000 ;
      LAYER Metal2 ;
        RECT 13.670 6.135 13.870 6.990 ;
        RECT 14.450 4.680 14.650 7.990 ;
        RECT 17.410 5.335 17.610 7.990 ;
        RECT 21.230 5.335 21.430 7.990 ;
        RECT 14.940 5.335 15.140 8.490 ;
        RECT 15.920 5.335 16.120 8.490 ;
        RECT 15.430 4.680 15.630 8.990 ;
        RECT 20.740 4.735 20.940 8.990 ;
        RECT 17.900 4.830 18.100 9.490 ;
        RECT 21.720 4.735 21.920 7.200 ;
        RECT 21.670 7.200 21.920 7.490 ;
        RECT 21.670 7.490 21.870 10.055 ;
        RECT 22.860 8.200 23.060 10.645 ;
        RECT 23.740 8.200 23.940 10.645 ;
        RECT 25.590 7.700 25.790 10.645 ;
        RECT 27.440 7.700 27.640 10.645 ;
        RECT 26.030 9.200 26.230 11.140 ;
        RECT 27.000 7.200 27.200 11.280 ;
        RECT 27.880 6.700 28.080 11.280 ;
        RECT 22.420 7.700 22.620 11.300 ;
        RECT 23.300 7.200 23.500 11.300 ;
        RECT 19.500 1.000 20.500 44.000 ;
        RECT 39.825 9.200 40.125 44.000 ;
  END
END anp_schmitt33_x1

END LIBRARY
