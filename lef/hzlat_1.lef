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
        RECT 2.590 1.160 4.695 1.360 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.820 2.420 11.950 2.620 ;
    END
  END D2
  PIN GATE1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.405 1.580 3.335 1.780 ;
    END
  END GATE1
  PIN GATE2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.625 2.000 11.495 2.200 ;
    END
  END GATE2
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.110 0.740 18.830 0.940 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.305 1.160 20.025 1.360 ;
    END
  END Q2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 20.160 5.680 ;
        RECT 0.150 4.360 0.440 5.460 ;
        RECT 1.370 4.360 1.660 5.460 ;
        RECT 4.915 4.360 5.205 5.460 ;
        RECT 9.255 4.360 9.545 5.460 ;
        RECT 11.970 4.360 12.260 5.460 ;
        RECT 16.930 4.360 17.220 5.460 ;
        RECT 18.835 4.360 19.125 5.460 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 20.160 0.220 ;
        RECT 0.150 0.000 0.440 0.760 ;
        RECT 1.370 0.000 1.660 0.760 ;
        RECT 5.875 0.000 6.165 0.760 ;
        RECT 8.175 0.000 8.465 0.760 ;
        RECT 13.400 0.000 13.690 0.760 ;
        RECT 15.700 0.000 15.990 0.760 ;
        RECT 17.640 0.000 17.930 0.760 ;
        RECT 18.835 0.000 19.125 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.545 0.720 1.815 ;
      RECT 0.860 0.445 1.150 0.760 ;
      RECT 0.860 4.360 1.150 4.960 ;
      RECT 0.900 0.710 1.110 4.410 ;
      RECT 1.600 1.545 1.940 1.815 ;
      RECT 1.625 1.545 1.915 2.205 ;
      RECT 2.080 0.445 2.370 0.760 ;
      RECT 2.080 4.360 2.370 4.960 ;
      RECT 2.120 0.710 2.330 4.410 ;
      RECT 2.590 0.445 2.880 0.760 ;
      RECT 2.590 4.360 2.880 4.960 ;
      RECT 2.630 0.710 2.840 1.405 ;
      RECT 2.630 2.375 2.840 4.410 ;
      RECT 3.020 1.545 3.360 1.815 ;
      RECT 3.545 0.445 3.835 0.760 ;
      RECT 3.545 4.360 3.835 4.960 ;
      RECT 3.585 0.710 3.795 4.410 ;
      RECT 3.975 3.570 4.265 3.885 ;
      RECT 4.405 4.360 4.695 4.960 ;
      RECT 4.445 1.115 4.655 4.410 ;
      RECT 4.795 0.445 5.085 0.760 ;
      RECT 4.835 0.710 5.045 2.665 ;
      RECT 5.225 1.155 5.515 1.470 ;
      RECT 5.620 3.570 5.910 3.885 ;
      RECT 6.050 4.360 6.340 4.960 ;
      RECT 6.090 2.375 6.300 4.410 ;
      RECT 8.350 4.360 8.640 4.960 ;
      RECT 8.390 3.215 8.600 4.410 ;
      RECT 8.605 1.155 8.895 1.470 ;
      RECT 9.000 3.570 9.290 3.885 ;
      RECT 9.430 0.445 9.720 0.760 ;
      RECT 9.470 0.710 9.680 3.505 ;
      RECT 9.820 4.360 10.110 4.960 ;
      RECT 9.860 2.375 10.070 4.410 ;
      RECT 10.225 1.545 10.565 1.815 ;
      RECT 10.250 1.545 10.540 3.045 ;
      RECT 10.750 0.445 11.040 0.760 ;
      RECT 10.750 4.360 11.040 4.960 ;
      RECT 10.790 0.710 11.000 4.410 ;
      RECT 11.180 1.545 11.520 1.815 ;
      RECT 11.205 1.545 11.495 2.205 ;
      RECT 11.460 4.360 11.750 4.960 ;
      RECT 11.500 3.215 11.710 4.410 ;
      RECT 11.660 0.445 11.950 0.760 ;
      RECT 11.700 0.710 11.910 2.665 ;
      RECT 12.170 0.445 12.460 0.760 ;
      RECT 12.210 0.710 12.420 1.405 ;
      RECT 12.600 1.545 12.940 1.815 ;
      RECT 13.120 1.545 13.460 1.815 ;
      RECT 13.145 1.545 13.435 3.045 ;
      RECT 13.600 4.360 13.890 4.960 ;
      RECT 13.640 1.115 13.850 4.410 ;
      RECT 15.900 4.360 16.190 4.960 ;
      RECT 15.940 3.635 16.150 4.410 ;
      RECT 16.130 1.545 16.470 1.815 ;
      RECT 16.650 1.545 16.990 1.815 ;
      RECT 16.675 1.545 16.965 3.045 ;
      RECT 17.130 0.445 17.420 0.760 ;
      RECT 17.170 0.710 17.380 3.925 ;
      RECT 17.895 1.155 18.185 1.470 ;
      RECT 18.325 0.500 18.615 0.945 ;
      RECT 18.325 4.360 18.615 4.960 ;
      RECT 18.365 0.895 18.575 4.410 ;
      RECT 19.090 3.570 19.380 3.885 ;
      RECT 19.520 0.445 19.810 0.760 ;
      RECT 19.520 4.360 19.810 4.960 ;
      RECT 19.560 0.710 19.770 4.410 ;
    LAYER Metal2 ;
      RECT 0.405 1.580 0.645 1.780 ;
      RECT 0.860 3.680 1.100 3.880 ;
      RECT 0.860 3.680 4.265 3.880 ;
      RECT 1.625 2.000 1.865 2.200 ;
      RECT 2.080 2.840 2.320 3.040 ;
      RECT 2.080 2.840 10.540 3.040 ;
      RECT 2.590 1.160 2.830 1.360 ;
      RECT 2.590 2.420 2.830 2.620 ;
      RECT 2.590 2.420 6.340 2.620 ;
      RECT 3.095 1.580 3.335 1.780 ;
      RECT 3.545 1.580 3.785 1.780 ;
      RECT 3.545 1.580 16.445 1.780 ;
      RECT 4.025 3.680 4.265 3.880 ;
      RECT 4.455 1.160 4.695 1.360 ;
      RECT 4.845 2.420 5.035 2.620 ;
      RECT 5.225 1.160 5.465 1.360 ;
      RECT 5.225 1.160 18.185 1.360 ;
      RECT 5.620 3.680 5.860 3.880 ;
      RECT 5.620 3.680 19.380 3.880 ;
      RECT 6.100 2.420 6.340 2.620 ;
      RECT 8.350 3.260 8.590 3.460 ;
      RECT 8.350 3.260 11.750 3.460 ;
      RECT 8.655 1.160 8.845 1.360 ;
      RECT 9.050 3.680 9.240 3.880 ;
      RECT 9.480 3.260 9.670 3.460 ;
      RECT 9.820 2.420 10.060 2.620 ;
      RECT 10.300 2.840 10.540 3.040 ;
      RECT 10.750 2.840 10.990 3.040 ;
      RECT 10.750 2.840 16.965 3.040 ;
      RECT 11.255 2.000 11.495 2.200 ;
      RECT 11.510 3.260 11.750 3.460 ;
      RECT 11.710 2.420 11.950 2.620 ;
      RECT 12.220 1.160 12.410 1.360 ;
      RECT 12.675 1.580 12.865 1.780 ;
      RECT 13.195 2.840 13.385 3.040 ;
      RECT 13.650 1.160 13.840 1.360 ;
      RECT 15.950 3.680 16.140 3.880 ;
      RECT 16.205 1.580 16.445 1.780 ;
      RECT 16.725 2.840 16.965 3.040 ;
      RECT 17.180 3.680 17.370 3.880 ;
      RECT 17.945 1.160 18.185 1.360 ;
      RECT 19.140 3.680 19.380 3.880 ;
  END
END hzlat_1

END LIBRARY
