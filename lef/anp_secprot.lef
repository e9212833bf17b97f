VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO anp_secprot
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN anp_secprot 0.000 0.000 ;
  SIZE 80.000 BY 40.000 ;
  SYMMETRY X Y ;
  PIN PAD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.500 0.000 20.500 1.000 ;
    END
  END PAD
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.500 39.000 20.500 40.000 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 0.000 5.500 40.000 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 80.000 40.000 ;
      LAYER Via1 ;
        RECT 0.000 0.000 80.000 40.000 ;
      LAYER Metal2 ;
        RECT 13.530 2.810 13.730 4.110 ;
        RECT 19.500 1.000 20.500 4.110 ;
        RECT 14.320 3.320 14.520 5.175 ;
        RECT 15.590 3.320 15.790 5.975 ;
        RECT 16.570 3.320 16.770 5.975 ;
        RECT 17.550 3.320 17.750 5.975 ;
        RECT 18.530 3.320 18.730 5.975 ;
        RECT 16.080 4.320 16.280 6.550 ;
        RECT 18.090 2.810 18.290 4.320 ;
        RECT 18.040 4.320 18.290 4.610 ;
        RECT 18.040 4.610 18.240 6.550 ;
        RECT 19.500 4.320 20.500 39.000 ;
  END
END anp_secprot

END LIBRARY
