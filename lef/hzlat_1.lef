# hzlat_1: written by colser.generate from cells/hzlat_1.cdl and cells/hzlat_1.toml

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hzlat_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN hzlat_1 0 0 ;
  SIZE 16.800 BY 4.200 ;
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.015 0.740 14.735 0.940 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.150 0.740 1.870 0.940 ;
    END
  END D2
  PIN GATE1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.940 2.420 15.460 2.620 ;
    END
  END GATE1
  PIN GATE2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.425 1.160 2.085 1.360 ;
    END
  END GATE2
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.040 0.740 5.760 0.940 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.920 0.740 16.640 0.940 ;
    END
  END Q2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.980 16.800 4.420 ;
        RECT 0.170 3.100 0.460 4.200 ;
        RECT 3.665 3.100 3.955 4.200 ;
        RECT 5.940 3.100 6.230 4.200 ;
        RECT 8.340 3.100 8.630 4.200 ;
        RECT 12.000 3.100 12.290 4.200 ;
        RECT 15.425 3.100 15.715 4.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.800 0.220 ;
        RECT 0.170 0.000 0.460 0.760 ;
        RECT 4.570 0.000 4.860 0.760 ;
        RECT 5.940 0.000 6.230 0.760 ;
        RECT 7.630 0.000 7.920 0.760 ;
        RECT 10.170 0.000 10.460 0.760 ;
        RECT 15.425 0.000 15.715 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.425 1.155 0.715 1.470 ;
      RECT 0.855 0.445 1.145 0.760 ;
      RECT 0.855 3.100 1.145 3.700 ;
      RECT 0.895 0.710 1.105 3.150 ;
      RECT 1.365 0.500 1.655 0.945 ;
      RECT 1.365 3.100 1.655 3.700 ;
      RECT 1.405 0.895 1.615 3.150 ;
      RECT 1.795 1.155 2.085 1.470 ;
      RECT 1.795 2.310 2.085 2.625 ;
      RECT 2.295 0.445 2.585 0.760 ;
      RECT 2.295 3.100 2.585 3.700 ;
      RECT 2.335 0.710 2.545 3.150 ;
      RECT 2.725 1.155 3.015 2.625 ;
      RECT 3.155 3.100 3.445 3.700 ;
      RECT 3.195 1.155 3.405 3.150 ;
      RECT 3.300 1.155 4.890 1.365 ;
      RECT 3.545 0.445 3.835 0.760 ;
      RECT 3.585 0.710 3.795 1.365 ;
      RECT 3.895 1.545 4.235 1.815 ;
      RECT 4.315 2.310 4.605 2.625 ;
      RECT 4.745 3.100 5.035 3.700 ;
      RECT 4.785 1.155 4.995 3.150 ;
      RECT 5.255 0.500 5.545 0.945 ;
      RECT 5.255 3.100 5.545 3.700 ;
      RECT 5.295 0.895 5.505 3.150 ;
      RECT 5.685 2.310 5.975 2.625 ;
      RECT 6.450 0.445 6.740 0.760 ;
      RECT 6.490 0.710 6.700 1.825 ;
      RECT 6.880 1.155 7.170 1.470 ;
      RECT 7.350 1.545 7.690 1.815 ;
      RECT 7.375 1.545 7.665 2.205 ;
      RECT 7.830 3.100 8.120 3.700 ;
      RECT 7.870 1.535 8.080 3.150 ;
      RECT 8.965 0.445 9.255 0.760 ;
      RECT 9.005 0.710 9.215 2.665 ;
      RECT 9.395 1.545 9.735 1.815 ;
      RECT 9.420 1.545 9.710 2.205 ;
      RECT 9.915 1.155 10.205 1.470 ;
      RECT 10.170 3.100 10.460 3.700 ;
      RECT 10.210 2.375 10.420 3.150 ;
      RECT 10.895 3.100 11.185 3.700 ;
      RECT 10.935 1.155 11.145 3.150 ;
      RECT 11.040 1.155 12.655 1.365 ;
      RECT 11.325 1.545 11.665 1.815 ;
      RECT 11.745 2.310 12.035 2.625 ;
      RECT 12.000 0.445 12.290 0.760 ;
      RECT 12.040 0.710 12.250 1.365 ;
      RECT 12.510 3.100 12.800 3.700 ;
      RECT 12.550 1.155 12.760 3.150 ;
      RECT 12.940 1.155 13.230 1.470 ;
      RECT 12.940 2.310 13.230 2.625 ;
      RECT 13.370 0.445 13.660 0.760 ;
      RECT 13.370 3.100 13.660 3.700 ;
      RECT 13.410 0.710 13.620 3.150 ;
      RECT 13.800 1.155 14.090 2.625 ;
      RECT 14.230 0.500 14.520 0.945 ;
      RECT 14.230 3.100 14.520 3.700 ;
      RECT 14.270 0.895 14.480 3.150 ;
      RECT 14.740 0.445 15.030 0.760 ;
      RECT 14.740 3.100 15.030 3.700 ;
      RECT 14.780 0.710 14.990 3.150 ;
      RECT 15.170 2.310 15.460 2.625 ;
      RECT 15.655 1.545 15.995 1.815 ;
      RECT 16.135 0.500 16.425 0.945 ;
      RECT 16.135 3.100 16.425 3.700 ;
      RECT 16.175 0.895 16.385 3.150 ;
    LAYER Metal2 ;
      RECT 0.425 1.160 0.665 1.360 ;
      RECT 0.855 2.420 1.095 2.620 ;
      RECT 0.855 2.420 3.015 2.620 ;
      RECT 1.845 1.160 2.085 1.360 ;
      RECT 1.845 2.420 2.035 2.620 ;
      RECT 2.295 1.160 2.535 1.360 ;
      RECT 2.295 1.160 10.205 1.360 ;
      RECT 2.775 2.420 3.015 2.620 ;
      RECT 3.920 1.580 4.160 1.780 ;
      RECT 3.920 1.580 15.970 1.780 ;
      RECT 4.315 2.420 4.555 2.620 ;
      RECT 4.315 2.420 12.035 2.620 ;
      RECT 5.735 2.420 5.925 2.620 ;
      RECT 6.500 1.580 6.690 1.780 ;
      RECT 6.930 1.160 7.120 1.360 ;
      RECT 7.375 2.000 7.615 2.200 ;
      RECT 7.375 2.000 13.660 2.200 ;
      RECT 7.880 1.580 8.070 1.780 ;
      RECT 9.015 2.420 9.205 2.620 ;
      RECT 9.470 2.000 9.660 2.200 ;
      RECT 9.965 1.160 10.205 1.360 ;
      RECT 10.220 2.420 10.410 2.620 ;
      RECT 11.400 1.580 11.590 1.780 ;
      RECT 11.795 2.420 12.035 2.620 ;
      RECT 12.940 1.160 13.180 1.360 ;
      RECT 12.940 1.160 15.030 1.360 ;
      RECT 12.940 2.420 13.180 2.620 ;
      RECT 13.420 2.000 13.660 2.200 ;
      RECT 13.850 2.420 14.040 2.620 ;
      RECT 14.790 1.160 15.030 1.360 ;
      RECT 15.220 2.420 15.460 2.620 ;
      RECT 15.730 1.580 15.970 1.780 ;
  END
END hzlat_1

END LIBRARY
