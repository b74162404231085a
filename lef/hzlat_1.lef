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
        RECT 2.520 1.160 4.530 1.360 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.650 3.260 11.730 3.460 ;
    END
  END D2
  PIN GATE1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.385 1.580 3.240 1.780 ;
    END
  END GATE1
  PIN GATE2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 2.420 11.300 2.620 ;
    END
  END GATE2
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.125 0.740 18.845 0.940 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.320 1.160 20.040 1.360 ;
    END
  END Q2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 20.160 5.680 ;
        RECT 0.130 4.360 0.420 5.460 ;
        RECT 1.325 4.360 1.615 5.460 ;
        RECT 4.750 4.360 5.040 5.460 ;
        RECT 9.085 4.360 9.375 5.460 ;
        RECT 12.340 4.360 12.630 5.460 ;
        RECT 16.970 4.360 17.260 5.460 ;
        RECT 18.850 4.360 19.140 5.460 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 20.160 0.220 ;
        RECT 0.130 0.000 0.420 0.760 ;
        RECT 1.325 0.000 1.615 0.760 ;
        RECT 5.795 0.000 6.085 0.760 ;
        RECT 8.095 0.000 8.385 0.760 ;
        RECT 13.330 0.000 13.620 0.760 ;
        RECT 15.630 0.000 15.920 0.760 ;
        RECT 17.655 0.000 17.945 0.760 ;
        RECT 18.850 0.000 19.140 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.385 1.155 0.675 1.785 ;
      RECT 0.815 0.445 1.105 0.760 ;
      RECT 0.815 4.360 1.105 4.960 ;
      RECT 0.855 0.710 1.065 4.410 ;
      RECT 1.580 1.155 1.870 2.625 ;
      RECT 2.010 0.445 2.300 0.760 ;
      RECT 2.010 4.360 2.300 4.960 ;
      RECT 2.050 0.710 2.260 4.410 ;
      RECT 2.520 0.445 2.810 0.760 ;
      RECT 2.520 4.360 2.810 4.960 ;
      RECT 2.560 0.710 2.770 1.405 ;
      RECT 2.560 3.215 2.770 4.410 ;
      RECT 2.950 1.155 3.240 1.785 ;
      RECT 3.380 0.445 3.670 0.760 ;
      RECT 3.380 4.360 3.670 4.960 ;
      RECT 3.420 0.710 3.630 4.410 ;
      RECT 3.810 3.570 4.100 3.885 ;
      RECT 4.240 4.360 4.530 4.960 ;
      RECT 4.280 1.115 4.490 4.410 ;
      RECT 4.630 0.445 4.920 0.760 ;
      RECT 4.670 0.710 4.880 3.505 ;
      RECT 5.060 1.155 5.350 1.470 ;
      RECT 5.540 1.155 5.830 1.785 ;
      RECT 5.795 4.360 6.085 4.960 ;
      RECT 5.835 3.215 6.045 4.410 ;
      RECT 8.095 4.360 8.385 4.960 ;
      RECT 8.135 3.635 8.345 4.410 ;
      RECT 8.350 1.155 8.640 1.470 ;
      RECT 8.830 1.155 9.120 1.785 ;
      RECT 9.260 0.445 9.550 0.760 ;
      RECT 9.300 0.710 9.510 3.925 ;
      RECT 9.650 4.360 9.940 4.960 ;
      RECT 9.690 3.215 9.900 4.410 ;
      RECT 10.080 1.155 10.370 3.045 ;
      RECT 10.580 0.445 10.870 0.760 ;
      RECT 10.580 4.360 10.870 4.960 ;
      RECT 10.620 0.710 10.830 4.410 ;
      RECT 11.010 1.155 11.300 2.625 ;
      RECT 11.440 0.445 11.730 0.760 ;
      RECT 11.480 0.710 11.690 3.505 ;
      RECT 11.830 4.360 12.120 4.960 ;
      RECT 11.870 3.635 12.080 4.410 ;
      RECT 11.950 0.445 12.240 0.760 ;
      RECT 11.990 0.710 12.200 1.405 ;
      RECT 12.595 1.155 12.885 2.205 ;
      RECT 13.075 1.155 13.365 3.045 ;
      RECT 13.505 4.360 13.795 4.960 ;
      RECT 13.545 1.115 13.755 4.410 ;
      RECT 15.805 4.360 16.095 4.960 ;
      RECT 15.845 1.535 16.055 4.410 ;
      RECT 16.235 1.155 16.525 2.205 ;
      RECT 16.715 1.155 17.005 3.045 ;
      RECT 17.145 0.445 17.435 0.760 ;
      RECT 17.185 0.710 17.395 1.825 ;
      RECT 17.910 1.155 18.200 1.470 ;
      RECT 18.340 0.500 18.630 0.945 ;
      RECT 18.340 4.360 18.630 4.960 ;
      RECT 18.380 0.895 18.590 4.410 ;
      RECT 19.105 1.155 19.395 1.785 ;
      RECT 19.535 0.445 19.825 0.760 ;
      RECT 19.535 4.360 19.825 4.960 ;
      RECT 19.575 0.710 19.785 4.410 ;
    LAYER Metal2 ;
      RECT 0.385 1.580 0.625 1.780 ;
      RECT 0.815 3.680 1.055 3.880 ;
      RECT 0.815 3.680 4.100 3.880 ;
      RECT 1.580 2.420 1.820 2.620 ;
      RECT 2.010 2.840 2.250 3.040 ;
      RECT 2.010 2.840 10.370 3.040 ;
      RECT 2.520 1.160 2.760 1.360 ;
      RECT 2.520 3.260 2.760 3.460 ;
      RECT 2.520 3.260 6.085 3.460 ;
      RECT 3.000 1.580 3.240 1.780 ;
      RECT 3.380 2.000 3.620 2.200 ;
      RECT 3.380 2.000 16.525 2.200 ;
      RECT 3.860 3.680 4.100 3.880 ;
      RECT 4.290 1.160 4.530 1.360 ;
      RECT 4.680 3.260 4.870 3.460 ;
      RECT 5.060 1.160 5.300 1.360 ;
      RECT 5.060 1.160 18.200 1.360 ;
      RECT 5.540 1.580 5.780 1.780 ;
      RECT 5.540 1.580 19.395 1.780 ;
      RECT 5.845 3.260 6.085 3.460 ;
      RECT 8.095 3.680 8.335 3.880 ;
      RECT 8.095 3.680 12.120 3.880 ;
      RECT 8.400 1.160 8.590 1.360 ;
      RECT 8.880 1.580 9.070 1.780 ;
      RECT 9.310 3.680 9.500 3.880 ;
      RECT 9.650 3.260 9.890 3.460 ;
      RECT 10.130 2.840 10.370 3.040 ;
      RECT 10.580 2.840 10.820 3.040 ;
      RECT 10.580 2.840 17.005 3.040 ;
      RECT 11.060 2.420 11.300 2.620 ;
      RECT 11.490 3.260 11.730 3.460 ;
      RECT 11.880 3.680 12.120 3.880 ;
      RECT 12.000 1.160 12.190 1.360 ;
      RECT 12.645 2.000 12.835 2.200 ;
      RECT 13.125 2.840 13.315 3.040 ;
      RECT 13.555 1.160 13.745 1.360 ;
      RECT 15.855 1.580 16.045 1.780 ;
      RECT 16.285 2.000 16.525 2.200 ;
      RECT 16.765 2.840 17.005 3.040 ;
      RECT 17.195 1.580 17.385 1.780 ;
      RECT 17.960 1.160 18.200 1.360 ;
      RECT 19.155 1.580 19.395 1.780 ;
  END
END hzlat_1

END LIBRARY
