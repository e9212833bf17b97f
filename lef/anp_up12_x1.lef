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
        RECT 22.500 4.260 22.700 6.490 ;
        RECT 26.440 4.835 26.640 6.490 ;
        RECT 26.930 4.330 27.130 7.490 ;
        RECT 39.825 1.000 40.125 7.490 ;
        RECT 15.030 2.660 15.230 7.990 ;
        RECT 23.970 4.835 24.170 7.990 ;
        RECT 24.950 4.835 25.150 7.990 ;
        RECT 24.460 4.260 24.660 8.990 ;
        RECT 14.620 3.165 14.820 9.990 ;
        RECT 22.010 4.835 22.210 9.990 ;
        RECT 22.990 4.835 23.190 9.990 ;
        RECT 15.470 7.200 15.670 10.555 ;
        RECT 27.370 6.700 27.570 10.555 ;
        RECT 16.630 9.700 16.830 11.145 ;
        RECT 28.660 8.700 28.860 11.145 ;
        RECT 29.740 6.200 29.940 11.145 ;
        RECT 31.690 6.200 31.890 11.145 ;
        RECT 17.040 7.700 17.240 11.640 ;
        RECT 32.130 7.200 32.330 11.640 ;
        RECT 28.120 6.200 28.320 11.690 ;
        RECT 30.280 8.700 30.480 11.690 ;
        RECT 39.825 9.700 40.125 59.000 ;
  END
END anp_up12_x1

END LIBRARY
