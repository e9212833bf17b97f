# A cut-down IO LEF for the tests of template/read_io_lef.py: the macro the
# reader wants, a few ring bands, and the shapes it must skip (another macro,
# OBS, a second layer in a PORT).  The tests copy it to tmp_path to garble it.

VERSION 5.7 ;

MACRO sg13g2_Filler200
    CLASS PAD SPACER ;
    SIZE 2.000 BY 180.000 ;
  PIN vss
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 2.000 158.000 ;
    END
  END vss
END sg13g2_Filler200

MACRO sg13g2_IOPadIn
    CLASS PAD INPUT ;
    ORIGIN 0.000 0.000 ;
    FOREIGN sg13g2_IOPadIn 0.000 0.000 ;
    SIZE 80.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 80.000 119.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.500 80.000 119.000 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 80.000 32.500 ;
    END
  END iovss
  PIN p2c
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.830 157.810 40.120 180.000 ;
      LAYER Metal3 ;
        RECT 39.725 179.710 40.225 180.000 ;
    END
  END p2c
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
      LAYER Metal3 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
  END pad
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 80.000 178.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 80.000 158.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 180.000 ;
  END
END sg13g2_IOPadIn

END LIBRARY
