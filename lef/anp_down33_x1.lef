VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO anp_down33_x1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN anp_down33_x1 0.000 0.000 ;
  SIZE 80.000 BY 60.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.825 0.000 40.125 1.000 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.825 59.000 40.125 60.000 ;
    END
  END Y
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 6.500 0.000 8.500 60.000 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 9.500 0.000 11.500 60.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 0.000 5.500 60.000 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 80.000 60.000 ;
      LAYER Via1 ;
        RECT 0.000 0.000 80.000 60.000 ;
      LAYER Metal2 ;
        RECT 13.670 6.135 13.870 6.990 ;
        RECT 26.490 3.965 26.690 6.990 ;
        RECT 21.720 4.735 21.920 7.490 ;
        RECT 14.450 4.680 14.650 8.490 ;
        RECT 17.410 5.335 17.610 8.490 ;
        RECT 21.230 5.335 21.430 8.490 ;
        RECT 14.940 5.335 15.140 8.990 ;
        RECT 15.920 5.335 16.120 8.990 ;
        RECT 39.825 1.000 40.125 8.990 ;
        RECT 15.430 4.680 15.630 9.490 ;
        RECT 20.740 4.735 20.940 9.490 ;
        RECT 17.900 4.830 18.100 9.990 ;
        RECT 22.720 5.335 22.920 9.990 ;
        RECT 23.210 4.830 23.410 10.990 ;
        RECT 27.680 3.165 27.880 10.990 ;
        RECT 28.500 3.165 28.700 10.990 ;
        RECT 29.320 3.165 29.520 10.990 ;
        RECT 30.140 3.165 30.340 10.990 ;
        RECT 28.090 2.660 28.290 11.490 ;
        RECT 29.730 2.660 29.930 11.490 ;
        RECT 23.650 7.200 23.850 12.055 ;
        RECT 39.175 7.700 39.375 12.055 ;
        RECT 47.255 7.700 47.455 12.055 ;
        RECT 24.840 8.700 25.040 12.645 ;
        RECT 25.720 8.700 25.920 12.645 ;
        RECT 30.580 8.200 30.780 12.645 ;
        RECT 32.430 8.200 32.630 12.645 ;
        RECT 40.365 9.700 40.565 12.645 ;
        RECT 41.245 9.700 41.445 12.645 ;
        RECT 42.125 9.700 42.325 12.645 ;
        RECT 43.005 9.700 43.205 12.645 ;
        RECT 48.415 10.700 48.615 12.645 ;
        RECT 49.235 10.700 49.435 12.645 ;
        RECT 50.055 10.700 50.255 12.645 ;
        RECT 50.875 10.700 51.075 12.645 ;
        RECT 31.020 9.700 31.220 13.140 ;
        RECT 40.805 10.700 41.005 13.140 ;
        RECT 42.565 10.700 42.765 13.140 ;
        RECT 48.825 11.200 49.025 13.140 ;
        RECT 50.465 11.200 50.665 13.140 ;
        RECT 31.990 7.200 32.190 13.280 ;
        RECT 32.870 6.700 33.070 13.280 ;
        RECT 24.400 8.200 24.600 13.300 ;
        RECT 25.280 7.200 25.480 13.300 ;
        RECT 39.825 11.200 40.125 59.000 ;
  END
END anp_down33_x1

END LIBRARY
