# hzlat_1: written by colser.generate from cells/hzlat_1.cdl and cells/hzlat_1.toml

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hzlat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hzlat_1 0 0 ;
  SIZE 16.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.115 0.740 1.835 0.940 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.315 0.740 11.035 0.940 ;
    END
  END D2
  PIN GATE1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.565 1.160 2.050 1.360 ;
    END
  END GATE1
  PIN GATE2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.260 2.000 10.390 2.200 ;
    END
  END GATE2
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.940 0.740 5.660 0.940 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.320 0.740 14.040 0.940 ;
    END
  END Q2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
        RECT 0.820 2.680 1.110 3.780 ;
        RECT 3.560 2.680 3.850 3.780 ;
        RECT 5.865 2.680 6.155 3.780 ;
        RECT 8.205 2.680 8.495 3.780 ;
        RECT 11.040 2.680 11.330 3.780 ;
        RECT 14.220 2.680 14.510 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
        RECT 0.820 0.000 1.110 0.760 ;
        RECT 4.645 0.000 4.935 0.760 ;
        RECT 5.865 0.000 6.155 0.760 ;
        RECT 7.200 0.000 7.490 0.760 ;
        RECT 12.810 0.000 13.100 0.760 ;
        RECT 14.220 0.000 14.510 0.760 ;
        RECT 15.720 0.000 16.010 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.135 0.445 0.425 0.760 ;
      RECT 0.135 2.680 0.425 3.280 ;
      RECT 0.175 0.710 0.385 2.730 ;
      RECT 0.565 1.155 0.855 1.470 ;
      RECT 1.330 0.500 1.620 0.945 ;
      RECT 1.330 2.680 1.620 3.280 ;
      RECT 1.370 0.895 1.580 2.730 ;
      RECT 1.760 1.155 2.050 1.470 ;
      RECT 1.760 1.890 2.050 2.205 ;
      RECT 2.190 0.445 2.480 0.760 ;
      RECT 2.190 2.415 2.480 3.280 ;
      RECT 2.230 0.710 2.440 2.465 ;
      RECT 2.620 1.155 2.910 2.205 ;
      RECT 3.050 2.680 3.340 3.280 ;
      RECT 3.090 1.995 3.300 2.730 ;
      RECT 3.195 1.995 4.790 2.205 ;
      RECT 3.440 0.445 3.730 0.760 ;
      RECT 3.480 0.710 3.690 2.205 ;
      RECT 3.870 1.545 4.210 1.815 ;
      RECT 4.390 1.155 4.680 1.470 ;
      RECT 4.645 2.680 4.935 3.280 ;
      RECT 4.685 1.995 4.895 2.730 ;
      RECT 5.155 0.500 5.445 0.945 ;
      RECT 5.155 2.680 5.445 3.280 ;
      RECT 5.195 0.895 5.405 2.730 ;
      RECT 5.585 1.545 5.925 1.815 ;
      RECT 6.260 1.890 6.550 2.205 ;
      RECT 6.690 0.500 6.980 0.945 ;
      RECT 6.690 2.680 6.980 3.280 ;
      RECT 6.730 0.895 6.940 2.730 ;
      RECT 7.200 2.680 7.490 3.280 ;
      RECT 7.240 1.995 7.450 2.730 ;
      RECT 7.345 1.995 8.915 2.205 ;
      RECT 7.430 1.545 7.770 1.815 ;
      RECT 7.950 1.155 8.240 1.470 ;
      RECT 8.380 0.445 8.670 0.760 ;
      RECT 8.420 0.710 8.630 2.205 ;
      RECT 8.770 2.680 9.060 3.280 ;
      RECT 8.810 1.995 9.020 2.730 ;
      RECT 9.200 0.735 9.490 1.470 ;
      RECT 9.200 1.890 9.490 2.205 ;
      RECT 9.670 0.445 9.960 0.760 ;
      RECT 9.670 2.680 9.960 3.280 ;
      RECT 9.710 0.710 9.920 2.730 ;
      RECT 10.100 1.155 10.390 2.205 ;
      RECT 10.530 0.500 10.820 0.945 ;
      RECT 10.530 2.680 10.820 3.280 ;
      RECT 10.570 0.895 10.780 2.730 ;
      RECT 11.645 0.445 11.935 0.760 ;
      RECT 11.685 0.710 11.895 1.825 ;
      RECT 11.790 1.155 13.170 1.365 ;
      RECT 12.075 1.890 12.365 2.625 ;
      RECT 12.555 1.890 12.845 3.045 ;
      RECT 13.025 2.680 13.315 3.280 ;
      RECT 13.065 1.155 13.275 2.730 ;
      RECT 13.535 0.500 13.825 0.945 ;
      RECT 13.535 2.680 13.825 3.280 ;
      RECT 13.575 0.895 13.785 2.730 ;
      RECT 13.965 1.155 14.255 1.470 ;
      RECT 14.110 1.155 16.040 1.365 ;
      RECT 14.730 0.445 15.020 0.760 ;
      RECT 14.770 0.710 14.980 1.365 ;
      RECT 14.985 1.890 15.275 3.045 ;
      RECT 15.465 1.890 15.755 2.205 ;
      RECT 15.895 2.680 16.185 3.280 ;
      RECT 15.935 1.155 16.145 2.730 ;
    LAYER Metal2 ;
      RECT 0.135 2.000 0.375 2.200 ;
      RECT 0.135 2.000 2.910 2.200 ;
      RECT 0.565 1.160 0.805 1.360 ;
      RECT 1.810 1.160 2.050 1.360 ;
      RECT 1.810 2.000 2.000 2.200 ;
      RECT 2.190 2.420 2.430 2.620 ;
      RECT 2.190 2.420 12.365 2.620 ;
      RECT 2.670 2.000 2.910 2.200 ;
      RECT 3.895 1.580 4.135 1.780 ;
      RECT 3.895 1.580 11.935 1.780 ;
      RECT 4.390 1.160 4.630 1.360 ;
      RECT 4.390 1.160 14.255 1.360 ;
      RECT 5.660 1.580 5.850 1.780 ;
      RECT 6.260 2.000 6.500 2.200 ;
      RECT 6.690 0.740 6.930 0.940 ;
      RECT 6.690 0.740 9.490 0.940 ;
      RECT 7.505 1.580 7.695 1.780 ;
      RECT 8.000 1.160 8.190 1.360 ;
      RECT 9.250 0.740 9.490 0.940 ;
      RECT 9.250 2.000 9.440 2.200 ;
      RECT 9.670 2.840 9.910 3.040 ;
      RECT 9.670 2.840 15.275 3.040 ;
      RECT 10.150 2.000 10.390 2.200 ;
      RECT 11.695 1.580 11.935 1.780 ;
      RECT 12.075 2.000 12.315 2.200 ;
      RECT 12.075 2.000 15.755 2.200 ;
      RECT 12.125 2.420 12.365 2.620 ;
      RECT 12.605 2.840 12.795 3.040 ;
      RECT 14.015 1.160 14.255 1.360 ;
      RECT 15.035 2.840 15.275 3.040 ;
      RECT 15.515 2.000 15.755 2.200 ;
  END
END hzlat_1

END LIBRARY
