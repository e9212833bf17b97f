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
        RECT 13.400 6.135 13.600 6.990 ;
        RECT 14.180 4.680 14.380 7.490 ;
        RECT 17.140 5.335 17.340 7.490 ;
        RECT 21.230 5.335 21.430 7.490 ;
        RECT 14.670 5.335 14.870 8.490 ;
        RECT 15.650 5.335 15.850 8.490 ;
        RECT 15.160 4.680 15.360 8.990 ;
        RECT 20.740 4.735 20.940 8.990 ;
        RECT 17.630 4.830 17.830 9.490 ;
        RECT 21.720 4.735 21.920 7.700 ;
        RECT 21.490 7.700 21.920 7.990 ;
        RECT 21.490 7.990 21.690 10.055 ;
        RECT 22.680 8.200 22.880 10.645 ;
        RECT 23.560 8.200 23.760 10.645 ;
        RECT 25.410 7.200 25.610 10.645 ;
        RECT 27.260 7.200 27.460 10.645 ;
        RECT 25.850 9.200 26.050 11.140 ;
        RECT 26.820 7.700 27.020 11.280 ;
        RECT 27.700 6.700 27.900 11.280 ;
        RECT 22.240 7.200 22.440 11.300 ;
        RECT 23.120 7.700 23.320 11.300 ;
        RECT 19.500 1.000 20.500 44.000 ;
        RECT 39.825 9.200 40.125 44.000 ;
  END
END anp_schmitt33_x1

END LIBRARY
