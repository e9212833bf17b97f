VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO anp_up12_x1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN anp_up12_x1 0.000 0.000 ;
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
        RECT 23.390 4.835 23.590 6.490 ;
        RECT 27.330 4.260 27.530 6.490 ;
        RECT 29.800 4.340 30.000 6.490 ;
        RECT 31.290 4.330 31.490 7.490 ;
        RECT 39.825 1.000 40.125 7.490 ;
        RECT 15.030 2.660 15.230 7.990 ;
        RECT 21.520 4.340 21.720 7.990 ;
        RECT 26.840 4.835 27.040 7.990 ;
        RECT 27.820 4.835 28.020 7.990 ;
        RECT 23.880 4.340 24.080 8.990 ;
        RECT 25.370 4.260 25.570 8.990 ;
        RECT 29.310 4.835 29.510 8.990 ;
        RECT 30.800 4.835 31.000 8.990 ;
        RECT 14.620 3.165 14.820 9.990 ;
        RECT 24.880 4.835 25.080 9.990 ;
        RECT 25.860 4.835 26.060 9.990 ;
        RECT 15.470 7.200 15.670 10.555 ;
        RECT 31.730 6.700 31.930 10.555 ;
        RECT 16.630 9.700 16.830 11.145 ;
        RECT 33.020 6.200 33.220 11.145 ;
        RECT 34.100 8.700 34.300 11.145 ;
        RECT 36.050 8.700 36.250 11.145 ;
        RECT 36.490 7.200 36.690 11.640 ;
        RECT 32.480 8.700 32.680 11.690 ;
        RECT 34.640 6.200 34.840 11.690 ;
        RECT 17.040 7.700 17.240 11.790 ;
        RECT 39.825 9.700 40.125 59.000 ;
  END
END anp_up12_x1

END LIBRARY
