VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO anp_schmitt12_x1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN anp_schmitt12_x1 0.000 0.000 ;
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
        RECT 13.430 3.705 13.630 4.560 ;
        RECT 18.510 2.410 18.710 5.060 ;
        RECT 14.210 2.270 14.410 5.560 ;
        RECT 16.770 2.905 16.970 5.560 ;
        RECT 18.100 2.905 18.300 5.560 ;
        RECT 14.620 2.905 14.820 6.060 ;
        RECT 15.440 2.905 15.640 6.060 ;
        RECT 39.825 1.000 40.125 6.060 ;
        RECT 15.030 2.270 15.230 6.560 ;
        RECT 17.690 2.410 17.890 6.560 ;
        RECT 17.180 2.360 17.380 7.060 ;
        RECT 20.740 4.770 20.940 7.625 ;
        RECT 21.900 5.770 22.100 8.215 ;
        RECT 22.720 5.770 22.920 8.215 ;
        RECT 24.510 5.270 24.710 8.215 ;
        RECT 26.300 5.270 26.500 8.215 ;
        RECT 25.890 4.770 26.090 8.735 ;
        RECT 26.710 4.270 26.910 8.735 ;
        RECT 21.490 5.270 21.690 8.740 ;
        RECT 22.310 4.770 22.510 8.740 ;
        RECT 24.920 6.770 25.120 8.780 ;
        RECT 39.825 6.770 40.125 59.000 ;
  END
END anp_schmitt12_x1

END LIBRARY
