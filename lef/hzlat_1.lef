# hzlat_1: written by colser.generate from cells/hzlat_1.cdl and cells/hzlat_1.toml

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hzlat_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN hzlat_1 0 0 ;
  SIZE 20.160 BY 5.460 ;
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.675 1.160 4.755 1.360 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.880 2.420 11.960 2.620 ;
    END
  END D2
  PIN GATE1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.540 1.580 3.395 1.780 ;
    END
  END GATE1
  PIN GATE2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.735 2.000 11.530 2.200 ;
    END
  END GATE2
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.965 0.740 18.685 0.940 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.160 1.160 19.880 1.360 ;
    END
  END Q2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 20.160 5.680 ;
        RECT 0.285 4.360 0.575 5.460 ;
        RECT 1.480 4.360 1.770 5.460 ;
        RECT 4.975 4.360 5.265 5.460 ;
        RECT 9.315 4.360 9.605 5.460 ;
        RECT 12.005 4.360 12.295 5.460 ;
        RECT 16.810 4.360 17.100 5.460 ;
        RECT 18.690 4.360 18.980 5.460 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 20.160 0.220 ;
        RECT 0.285 0.000 0.575 0.760 ;
        RECT 1.480 0.000 1.770 0.760 ;
        RECT 5.935 0.000 6.225 0.760 ;
        RECT 8.235 0.000 8.525 0.760 ;
        RECT 13.345 0.000 13.635 0.760 ;
        RECT 15.645 0.000 15.935 0.760 ;
        RECT 17.495 0.000 17.785 0.760 ;
        RECT 18.690 0.000 18.980 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.540 1.155 0.830 1.785 ;
      RECT 0.970 0.445 1.260 0.760 ;
      RECT 0.970 4.360 1.260 4.960 ;
      RECT 1.010 0.710 1.220 4.410 ;
      RECT 1.735 1.155 2.025 2.205 ;
      RECT 2.165 0.445 2.455 0.760 ;
      RECT 2.165 4.360 2.455 4.960 ;
      RECT 2.205 0.710 2.415 4.410 ;
      RECT 2.675 0.445 2.965 0.760 ;
      RECT 2.675 4.360 2.965 4.960 ;
      RECT 2.715 0.710 2.925 1.405 ;
      RECT 2.715 2.375 2.925 4.410 ;
      RECT 3.105 1.155 3.395 1.785 ;
      RECT 3.605 0.445 3.895 0.760 ;
      RECT 3.605 4.360 3.895 4.960 ;
      RECT 3.645 0.710 3.855 4.410 ;
      RECT 4.035 3.570 4.325 3.885 ;
      RECT 4.465 4.360 4.755 4.960 ;
      RECT 4.505 1.115 4.715 4.410 ;
      RECT 4.855 0.445 5.145 0.760 ;
      RECT 4.895 0.710 5.105 2.665 ;
      RECT 5.285 1.155 5.575 1.470 ;
      RECT 5.680 3.570 5.970 3.885 ;
      RECT 6.110 4.360 6.400 4.960 ;
      RECT 6.150 2.375 6.360 4.410 ;
      RECT 8.410 4.360 8.700 4.960 ;
      RECT 8.450 3.215 8.660 4.410 ;
      RECT 8.665 1.155 8.955 1.470 ;
      RECT 9.060 3.570 9.350 3.885 ;
      RECT 9.490 0.445 9.780 0.760 ;
      RECT 9.530 0.710 9.740 3.505 ;
      RECT 9.880 4.360 10.170 4.960 ;
      RECT 9.920 2.375 10.130 4.410 ;
      RECT 10.310 1.155 10.600 3.045 ;
      RECT 10.810 0.445 11.100 0.760 ;
      RECT 10.810 4.360 11.100 4.960 ;
      RECT 10.850 0.710 11.060 4.410 ;
      RECT 11.240 1.155 11.530 2.205 ;
      RECT 11.495 4.360 11.785 4.960 ;
      RECT 11.535 3.215 11.745 4.410 ;
      RECT 11.670 0.445 11.960 0.760 ;
      RECT 11.710 0.710 11.920 2.665 ;
      RECT 12.180 0.445 12.470 0.760 ;
      RECT 12.220 0.710 12.430 1.405 ;
      RECT 12.610 1.155 12.900 1.785 ;
      RECT 13.090 1.155 13.380 3.045 ;
      RECT 13.520 4.360 13.810 4.960 ;
      RECT 13.560 1.115 13.770 4.410 ;
      RECT 15.820 4.360 16.110 4.960 ;
      RECT 15.860 3.635 16.070 4.410 ;
      RECT 16.075 1.155 16.365 1.785 ;
      RECT 16.555 1.155 16.845 3.045 ;
      RECT 16.985 0.445 17.275 0.760 ;
      RECT 17.025 0.710 17.235 3.925 ;
      RECT 17.750 1.155 18.040 1.470 ;
      RECT 18.180 0.500 18.470 0.945 ;
      RECT 18.180 4.360 18.470 4.960 ;
      RECT 18.220 0.895 18.430 4.410 ;
      RECT 18.945 3.570 19.235 3.885 ;
      RECT 19.375 0.445 19.665 0.760 ;
      RECT 19.375 4.360 19.665 4.960 ;
      RECT 19.415 0.710 19.625 4.410 ;
    LAYER Metal2 ;
      RECT 0.540 1.580 0.780 1.780 ;
      RECT 0.970 3.680 1.210 3.880 ;
      RECT 0.970 3.680 4.325 3.880 ;
      RECT 1.735 2.000 1.975 2.200 ;
      RECT 2.165 2.840 2.405 3.040 ;
      RECT 2.165 2.840 10.600 3.040 ;
      RECT 2.675 1.160 2.915 1.360 ;
      RECT 2.675 2.420 2.915 2.620 ;
      RECT 2.675 2.420 6.400 2.620 ;
      RECT 3.155 1.580 3.395 1.780 ;
      RECT 3.605 1.580 3.845 1.780 ;
      RECT 3.605 1.580 16.365 1.780 ;
      RECT 4.085 3.680 4.325 3.880 ;
      RECT 4.515 1.160 4.755 1.360 ;
      RECT 4.905 2.420 5.095 2.620 ;
      RECT 5.285 1.160 5.525 1.360 ;
      RECT 5.285 1.160 18.040 1.360 ;
      RECT 5.680 3.680 5.920 3.880 ;
      RECT 5.680 3.680 19.235 3.880 ;
      RECT 6.160 2.420 6.400 2.620 ;
      RECT 8.410 3.260 8.650 3.460 ;
      RECT 8.410 3.260 11.785 3.460 ;
      RECT 8.715 1.160 8.905 1.360 ;
      RECT 9.110 3.680 9.300 3.880 ;
      RECT 9.540 3.260 9.730 3.460 ;
      RECT 9.880 2.420 10.120 2.620 ;
      RECT 10.360 2.840 10.600 3.040 ;
      RECT 10.810 2.840 11.050 3.040 ;
      RECT 10.810 2.840 16.845 3.040 ;
      RECT 11.290 2.000 11.530 2.200 ;
      RECT 11.545 3.260 11.785 3.460 ;
      RECT 11.720 2.420 11.960 2.620 ;
      RECT 12.230 1.160 12.420 1.360 ;
      RECT 12.660 1.580 12.850 1.780 ;
      RECT 13.140 2.840 13.330 3.040 ;
      RECT 13.570 1.160 13.760 1.360 ;
      RECT 15.870 3.680 16.060 3.880 ;
      RECT 16.125 1.580 16.365 1.780 ;
      RECT 16.605 2.840 16.845 3.040 ;
      RECT 17.035 3.680 17.225 3.880 ;
      RECT 17.800 1.160 18.040 1.360 ;
      RECT 18.995 3.680 19.235 3.880 ;
  END
END hzlat_1

END LIBRARY
