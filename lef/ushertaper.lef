# ushertaper leaf slices, SG13G2: LEF abstracts written by Magic (make lef).
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;

MACRO ut_inv_1
  CLASS CORE ;
  FOREIGN ut_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 1.440 3.980 ;
    END
  END VBN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.241800 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.120 0.450 0.585 0.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.830 0.450 1.320 0.750 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.315 0.750 1.125 3.670 ;
      LAYER Metal1 ;
        RECT 0.315 0.400 1.080 3.380 ;
      LAYER Metal2 ;
        RECT 0.345 0.960 0.585 2.085 ;
  END
END ut_inv_1

MACRO ut_inv_2
  CLASS CORE ;
  FOREIGN ut_inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 1.920 3.980 ;
    END
  END VBN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.483600 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.120 0.450 0.570 0.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.706800 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.815 0.450 1.800 0.750 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.300 0.750 1.620 3.670 ;
      LAYER Metal1 ;
        RECT 0.300 0.400 1.620 3.380 ;
      LAYER Metal2 ;
        RECT 0.330 0.960 0.570 2.085 ;
  END
END ut_inv_2

MACRO ut_inv_3
  CLASS CORE ;
  FOREIGN ut_inv_3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 2.400 3.980 ;
    END
  END VBN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.725400 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.120 0.450 0.555 0.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.339200 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.800 0.450 2.280 0.750 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.285 0.750 2.115 3.670 ;
      LAYER Metal1 ;
        RECT 0.285 0.400 2.070 3.380 ;
      LAYER Metal2 ;
        RECT 0.315 0.960 0.555 2.085 ;
  END
END ut_inv_3

MACRO ut_inv_4
  CLASS CORE ;
  FOREIGN ut_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 2.880 3.980 ;
    END
  END VBN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.967200 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.120 0.450 0.540 0.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.413600 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.785 0.450 2.760 0.750 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.270 0.750 2.610 3.670 ;
      LAYER Metal1 ;
        RECT 0.270 0.400 2.610 3.380 ;
      LAYER Metal2 ;
        RECT 0.300 0.960 0.540 2.085 ;
  END
END ut_inv_4

MACRO ut_inv_6
  CLASS CORE ;
  FOREIGN ut_inv_6 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 3.840 3.980 ;
    END
  END VBN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.450800 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.120 0.450 0.510 0.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.120400 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.755 0.450 3.720 0.750 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.240 0.750 3.600 3.670 ;
      LAYER Metal1 ;
        RECT 0.240 0.400 3.600 3.380 ;
      LAYER Metal2 ;
        RECT 0.270 0.960 0.510 2.085 ;
  END
END ut_inv_6

MACRO ut_inv_8
  CLASS CORE ;
  FOREIGN ut_inv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 4.800 3.980 ;
    END
  END VBN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.934400 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.120 0.450 0.480 0.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.827200 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.725 0.450 4.680 0.750 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.210 0.750 4.590 3.670 ;
      LAYER Metal1 ;
        RECT 0.210 0.400 4.590 3.380 ;
      LAYER Metal2 ;
        RECT 0.240 0.960 0.480 2.085 ;
  END
END ut_inv_8

MACRO ut_inv_12
  CLASS CORE ;
  FOREIGN ut_inv_12 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 6.720 3.980 ;
    END
  END VBN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.901600 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.120 0.450 0.420 0.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 4.240800 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.665 0.450 6.600 0.750 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.150 0.750 6.570 3.670 ;
      LAYER Metal1 ;
        RECT 0.150 0.400 6.570 3.380 ;
      LAYER Metal2 ;
        RECT 0.180 0.960 0.420 2.085 ;
  END
END ut_inv_12

MACRO ut_inv_16
  CLASS CORE ;
  FOREIGN ut_inv_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.120 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.120 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 9.120 3.980 ;
    END
  END VBN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 3.868800 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.120 0.450 0.600 0.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.654400 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.845 0.450 9.000 0.750 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.330 0.750 8.790 3.670 ;
      LAYER Metal1 ;
        RECT 0.330 0.400 8.790 3.380 ;
      LAYER Metal2 ;
        RECT 0.360 0.960 0.600 2.085 ;
  END
END ut_inv_16

MACRO ut_in
  CLASS CORE ;
  FOREIGN ut_in ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 1.440 3.980 ;
    END
  END VBN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.120900 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.120 0.450 0.585 0.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.316200 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.830 0.450 1.320 0.750 ;
    END
  END Y
  OBS
      LAYER GatPoly ;
        RECT 0.315 0.750 1.125 3.670 ;
      LAYER Metal1 ;
        RECT 0.315 0.400 1.080 3.380 ;
      LAYER Metal2 ;
        RECT 0.345 0.960 0.585 2.085 ;
  END
END ut_in

MACRO ut_tap
  CLASS CORE ;
  FOREIGN ut_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 0.960 3.980 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.280 3.385 0.680 3.580 ;
    END
  END VBN
  OBS
      LAYER GatPoly ;
        RECT 0.300 0.930 0.660 3.100 ;
      LAYER Metal1 ;
        RECT 0.350 0.950 0.610 3.380 ;
      LAYER Metal2 ;
        RECT 0.340 1.455 0.620 3.675 ;
  END
END ut_tap

MACRO ut_capl
  CLASS CORE ;
  FOREIGN ut_capl ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 1.440 3.980 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.240 3.385 0.640 3.580 ;
    END
  END VBN
  OBS
      LAYER GatPoly ;
        RECT 0.930 0.930 1.290 3.100 ;
      LAYER Metal1 ;
        RECT 0.310 0.950 1.240 3.380 ;
      LAYER Metal2 ;
        RECT 0.300 1.455 0.580 3.675 ;
  END
END ut_capl

MACRO ut_capr
  CLASS CORE ;
  FOREIGN ut_capr ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 1.440 3.980 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.800 3.385 1.200 3.580 ;
    END
  END VBN
  OBS
      LAYER GatPoly ;
        RECT 0.150 0.930 0.510 3.100 ;
      LAYER Metal1 ;
        RECT 0.200 0.950 1.130 3.380 ;
      LAYER Metal2 ;
        RECT 0.860 1.455 1.140 3.675 ;
  END
END ut_capr

MACRO ut_fill
  CLASS CORE ;
  FOREIGN ut_fill ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.480 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 0.480 3.980 ;
    END
  END VBN
END ut_fill

MACRO ut_tie
  CLASS CORE ;
  FOREIGN ut_tie ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.580 1.920 3.980 ;
    END
  END VBN
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.096200 LAYER Metal2 ;
    ANTENNADIFFAREA 0.380800 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.120 0.450 1.800 0.750 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.251600 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.365 0.950 1.575 1.550 ;
    END
  END LO
  OBS
      LAYER GatPoly ;
        RECT 0.300 0.750 1.620 3.670 ;
      LAYER Metal1 ;
        RECT 0.300 1.730 1.620 3.380 ;
        RECT 0.300 0.770 1.185 1.730 ;
        RECT 0.300 0.400 1.620 0.770 ;
      LAYER Metal2 ;
        RECT 0.330 0.960 1.080 2.685 ;
  END
END ut_tie

END LIBRARY
