VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ut_buf_225f
  CLASS BLOCK ;
  FOREIGN ut_buf_225f ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 3.780 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.241800 LAYER Metal3 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.860 1.995 1.060 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.752800 LAYER Metal3 ;
    PORT
      LAYER Metal3 ;
        RECT 6.680 0.860 8.640 1.060 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 7.330 0.000 7.730 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.900 0.000 1.300 3.780 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 8.000 0.000 8.400 3.780 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.400 0.340 2.800 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.240 0.000 0.640 3.780 ;
    END
  END VBN
  OBS
      LAYER GatPoly ;
        RECT 0.930 0.750 7.710 3.670 ;
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.640 4.000 ;
      LAYER Metal2 ;
        RECT 0.300 0.000 8.440 3.675 ;
        RECT 0.860 -0.070 1.340 0.000 ;
        RECT 7.960 -0.070 8.440 0.000 ;
      LAYER Metal3 ;
        RECT 0.000 3.010 8.640 3.980 ;
        RECT 0.550 2.190 8.640 3.010 ;
        RECT 0.000 1.270 8.640 2.190 ;
        RECT 2.205 0.650 6.470 1.270 ;
        RECT 0.000 0.000 8.640 0.650 ;
        RECT 0.860 -0.070 1.340 0.000 ;
        RECT 7.960 -0.070 8.440 0.000 ;
  END
END ut_buf_225f
END LIBRARY

