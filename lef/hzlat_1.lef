# hzlat_1: written by colser.generate from cells/hzlat_1.cdl and cells/hzlat_1.toml

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hzlat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hzlat_1 0 0 ;
  SIZE 16.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.650 2.420 13.370 2.620 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.785 1.160 5.505 1.360 ;
    END
  END D2
  PIN GATE1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.925 1.160 13.585 1.360 ;
    END
  END GATE1
  PIN GATE2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.820 1.160 10.255 1.360 ;
    END
  END GATE2
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.430 2.420 3.150 2.620 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.515 2.420 11.235 2.620 ;
    END
  END Q2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.800 4.000 ;
        RECT 0.130 2.680 0.420 3.780 ;
        RECT 1.935 2.680 2.225 3.780 ;
        RECT 3.155 2.680 3.445 3.780 ;
        RECT 7.620 2.680 7.910 3.780 ;
        RECT 10.220 2.680 10.510 3.780 ;
        RECT 11.670 2.680 11.960 3.780 ;
        RECT 15.095 2.680 15.385 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.800 0.220 ;
        RECT 1.250 0.000 1.540 0.760 ;
        RECT 4.490 0.000 4.780 0.760 ;
        RECT 8.825 0.000 9.115 0.760 ;
        RECT 10.220 0.000 10.510 0.760 ;
        RECT 11.455 0.000 11.745 0.760 ;
        RECT 16.165 0.000 16.455 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.130 0.445 0.420 0.760 ;
      RECT 0.170 0.710 0.380 1.825 ;
      RECT 0.600 0.735 0.890 1.340 ;
      RECT 0.995 1.890 1.285 2.205 ;
      RECT 1.425 2.680 1.715 3.280 ;
      RECT 1.465 1.535 1.675 2.730 ;
      RECT 2.165 1.545 2.505 1.815 ;
      RECT 2.645 0.445 2.935 0.760 ;
      RECT 2.645 2.415 2.935 3.280 ;
      RECT 2.685 0.710 2.895 2.465 ;
      RECT 3.155 0.445 3.445 0.760 ;
      RECT 3.195 0.710 3.405 1.785 ;
      RECT 3.300 1.575 4.420 1.785 ;
      RECT 3.625 1.995 3.915 3.045 ;
      RECT 4.020 0.735 4.310 1.340 ;
      RECT 4.275 2.415 4.565 3.280 ;
      RECT 4.315 1.575 4.525 2.465 ;
      RECT 5.000 0.445 5.290 0.760 ;
      RECT 5.000 2.680 5.290 3.280 ;
      RECT 5.040 0.710 5.250 2.730 ;
      RECT 5.820 1.155 6.110 1.470 ;
      RECT 5.820 1.890 6.110 2.205 ;
      RECT 6.250 0.445 6.540 0.760 ;
      RECT 6.250 2.680 6.540 3.280 ;
      RECT 6.290 0.710 6.500 2.730 ;
      RECT 6.680 1.180 6.970 2.205 ;
      RECT 7.110 2.680 7.400 3.280 ;
      RECT 7.150 1.575 7.360 2.730 ;
      RECT 7.255 1.575 7.645 1.785 ;
      RECT 7.500 0.445 7.790 0.760 ;
      RECT 7.540 0.710 7.750 1.785 ;
      RECT 7.645 1.155 9.170 1.365 ;
      RECT 8.090 2.020 8.380 3.045 ;
      RECT 8.545 1.545 8.885 1.815 ;
      RECT 9.025 2.680 9.315 3.280 ;
      RECT 9.065 1.155 9.275 2.730 ;
      RECT 9.535 0.445 9.825 0.760 ;
      RECT 9.535 2.680 9.825 3.280 ;
      RECT 9.575 0.710 9.785 2.730 ;
      RECT 9.965 1.155 10.255 1.470 ;
      RECT 10.730 0.445 11.020 0.760 ;
      RECT 10.730 2.415 11.020 3.280 ;
      RECT 10.770 0.710 10.980 2.465 ;
      RECT 11.200 2.020 11.490 3.045 ;
      RECT 11.925 1.155 12.215 1.470 ;
      RECT 12.355 0.445 12.645 0.760 ;
      RECT 12.355 2.680 12.645 3.280 ;
      RECT 12.395 0.710 12.605 2.730 ;
      RECT 12.865 0.445 13.155 0.760 ;
      RECT 12.865 2.415 13.155 3.280 ;
      RECT 12.905 0.710 13.115 2.465 ;
      RECT 13.295 1.155 13.585 1.470 ;
      RECT 13.295 1.890 13.585 2.205 ;
      RECT 13.725 0.500 14.015 0.945 ;
      RECT 13.725 2.680 14.015 3.280 ;
      RECT 13.765 0.895 13.975 2.730 ;
      RECT 14.155 1.180 14.445 2.205 ;
      RECT 14.585 2.680 14.875 3.280 ;
      RECT 14.625 1.995 14.835 2.730 ;
      RECT 14.730 1.995 15.120 2.205 ;
      RECT 14.975 0.445 15.265 0.760 ;
      RECT 15.015 0.710 15.225 2.205 ;
      RECT 15.120 1.155 16.525 1.365 ;
      RECT 15.405 1.545 15.745 1.815 ;
      RECT 15.910 2.020 16.200 3.045 ;
      RECT 16.380 2.680 16.670 3.280 ;
      RECT 16.420 1.155 16.630 2.730 ;
    LAYER Metal2 ;
      RECT 0.130 1.580 0.370 1.780 ;
      RECT 0.130 1.580 15.720 1.780 ;
      RECT 0.600 0.740 0.840 0.940 ;
      RECT 0.600 0.740 14.015 0.940 ;
      RECT 0.995 2.000 1.235 2.200 ;
      RECT 0.995 2.000 3.915 2.200 ;
      RECT 1.475 1.580 1.665 1.780 ;
      RECT 2.240 1.580 2.430 1.780 ;
      RECT 3.625 2.840 3.865 3.040 ;
      RECT 3.625 2.840 6.540 3.040 ;
      RECT 3.675 2.000 3.915 2.200 ;
      RECT 4.070 0.740 4.260 0.940 ;
      RECT 4.275 2.420 4.515 2.620 ;
      RECT 4.275 2.420 8.380 2.620 ;
      RECT 5.820 1.160 6.060 1.360 ;
      RECT 5.820 2.000 6.060 2.200 ;
      RECT 5.820 2.000 9.825 2.200 ;
      RECT 6.300 2.840 6.540 3.040 ;
      RECT 6.730 2.000 6.920 2.200 ;
      RECT 8.090 2.840 8.330 3.040 ;
      RECT 8.090 2.840 16.200 3.040 ;
      RECT 8.140 2.420 8.380 2.620 ;
      RECT 8.620 1.580 8.810 1.780 ;
      RECT 9.585 2.000 9.825 2.200 ;
      RECT 10.015 1.160 10.255 1.360 ;
      RECT 11.250 2.840 11.440 3.040 ;
      RECT 11.925 1.160 12.165 1.360 ;
      RECT 12.355 2.000 12.595 2.200 ;
      RECT 12.355 2.000 14.445 2.200 ;
      RECT 13.345 1.160 13.585 1.360 ;
      RECT 13.345 2.000 13.535 2.200 ;
      RECT 13.775 0.740 14.015 0.940 ;
      RECT 14.205 2.000 14.445 2.200 ;
      RECT 15.480 1.580 15.720 1.780 ;
      RECT 15.960 2.840 16.200 3.040 ;
  END
END hzlat_1

END LIBRARY
