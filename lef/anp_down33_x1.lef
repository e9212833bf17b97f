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
        RECT 23.210 4.830 23.410 9.490 ;
        RECT 27.680 3.165 27.880 9.490 ;
        RECT 28.500 3.165 28.700 9.490 ;
        RECT 17.900 4.830 18.100 9.990 ;
        RECT 22.720 5.335 22.920 9.990 ;
        RECT 28.090 2.660 28.290 10.490 ;
        RECT 23.650 7.200 23.850 11.055 ;
        RECT 35.420 7.700 35.620 11.055 ;
        RECT 43.500 7.700 43.700 11.055 ;
        RECT 24.840 8.700 25.040 11.645 ;
        RECT 25.720 8.700 25.920 11.645 ;
        RECT 28.940 8.200 29.140 11.645 ;
        RECT 30.790 8.200 30.990 11.645 ;
        RECT 36.610 9.700 36.810 11.645 ;
        RECT 37.490 9.700 37.690 11.645 ;
        RECT 38.370 9.700 38.570 11.645 ;
        RECT 39.250 9.700 39.450 11.645 ;
        RECT 44.660 9.200 44.860 11.645 ;
        RECT 45.480 9.200 45.680 11.645 ;
        RECT 29.380 9.700 29.580 12.140 ;
        RECT 37.050 9.200 37.250 12.140 ;
        RECT 38.810 9.200 39.010 12.140 ;
        RECT 45.070 10.200 45.270 12.140 ;
        RECT 30.350 7.200 30.550 12.280 ;
        RECT 31.230 6.700 31.430 12.280 ;
        RECT 24.400 8.200 24.600 12.300 ;
        RECT 25.280 7.200 25.480 12.300 ;
        RECT 39.825 10.200 40.125 59.000 ;
  END
END anp_down33_x1

END LIBRARY
