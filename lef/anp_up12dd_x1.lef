VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO anp_up12dd_x1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN anp_up12dd_x1 0.000 0.000 ;
  SIZE 80.000 BY 60.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.825 59.000 40.125 60.000 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.825 0.000 40.125 1.000 ;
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
        RECT 13.430 3.965 13.630 6.490 ;
        RECT 20.740 5.635 20.940 6.490 ;
        RECT 22.210 4.835 22.410 6.490 ;
        RECT 23.900 4.835 24.100 6.490 ;
        RECT 27.840 4.260 28.040 6.490 ;
        RECT 30.310 4.190 30.510 6.490 ;
        RECT 33.690 4.330 33.890 7.490 ;
        RECT 39.825 1.000 40.125 7.490 ;
        RECT 14.210 2.660 14.410 7.990 ;
        RECT 15.440 3.165 15.640 7.990 ;
        RECT 22.900 4.340 23.100 7.990 ;
        RECT 23.410 4.190 23.610 7.990 ;
        RECT 27.350 4.835 27.550 7.990 ;
        RECT 28.330 4.835 28.530 7.990 ;
        RECT 15.850 2.660 16.050 8.490 ;
        RECT 25.390 4.835 25.590 8.490 ;
        RECT 26.370 4.835 26.570 8.490 ;
        RECT 29.330 4.190 29.530 8.490 ;
        RECT 32.200 4.340 32.400 8.490 ;
        RECT 24.390 4.190 24.590 9.490 ;
        RECT 25.880 4.260 26.080 9.490 ;
        RECT 29.820 4.835 30.020 9.490 ;
        RECT 31.510 4.835 31.710 9.490 ;
        RECT 33.200 4.835 33.400 9.490 ;
        RECT 14.620 3.165 14.820 10.490 ;
        RECT 16.290 7.200 16.490 11.055 ;
        RECT 34.130 6.700 34.330 11.055 ;
        RECT 17.450 10.200 17.650 11.645 ;
        RECT 18.270 7.700 18.470 11.645 ;
        RECT 35.420 6.200 35.620 11.645 ;
        RECT 36.500 9.200 36.700 11.645 ;
        RECT 38.450 9.200 38.650 11.645 ;
        RECT 38.890 7.200 39.090 12.140 ;
        RECT 34.880 9.200 35.080 12.190 ;
        RECT 37.040 6.200 37.240 12.190 ;
        RECT 17.040 7.700 17.240 12.290 ;
        RECT 18.680 8.200 18.880 12.290 ;
        RECT 39.825 10.200 40.125 59.000 ;
  END
END anp_up12dd_x1

END LIBRARY
