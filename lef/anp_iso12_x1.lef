VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO anp_iso12_x1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN anp_iso12_x1 0.000 0.000 ;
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
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.850 59.000 56.150 60.000 ;
    END
  END ISO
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
        RECT 14.620 2.905 14.820 4.560 ;
        RECT 39.825 1.000 40.125 4.560 ;
        RECT 15.030 2.360 15.230 5.560 ;
        RECT 17.080 2.905 17.280 5.560 ;
        RECT 15.440 2.905 15.640 6.060 ;
        RECT 16.260 2.905 16.460 6.060 ;
        RECT 16.670 2.360 16.870 6.560 ;
        RECT 20.740 4.770 20.940 7.125 ;
        RECT 21.900 4.270 22.100 7.715 ;
        RECT 22.720 5.770 22.920 7.715 ;
        RECT 23.540 5.770 23.740 7.715 ;
        RECT 24.360 5.270 24.560 7.715 ;
        RECT 21.490 5.270 21.690 8.280 ;
        RECT 24.770 6.270 24.970 8.280 ;
        RECT 39.825 6.270 40.125 59.000 ;
        RECT 55.850 5.770 56.150 59.000 ;
  END
END anp_iso12_x1

END LIBRARY
