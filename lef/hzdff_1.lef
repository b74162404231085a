# hzdff_1: written by colser.generate from cells/hzdff_1.cdl and cells/hzdff_1.toml

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hzdff_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN hzdff_1 0 0 ;
  SIZE 25.440 BY 4.620 ;
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.650 0.740 23.370 0.940 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.095 1.160 2.815 1.360 ;
    END
  END D2
  PIN CLK1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.855 2.840 24.095 3.040 ;
    END
  END CLK1
  PIN CLK2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.605 2.420 3.030 2.620 ;
        RECT 2.740 2.840 5.610 3.040 ;
    END
  END CLK2
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.555 0.740 25.275 0.940 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.585 2.000 2.305 2.200 ;
    END
  END Q2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.400 25.440 4.840 ;
        RECT 0.860 3.520 1.150 4.620 ;
        RECT 6.260 3.520 6.550 4.620 ;
        RECT 8.970 3.520 9.260 4.620 ;
        RECT 10.990 3.520 11.280 4.620 ;
        RECT 14.170 3.520 14.460 4.620 ;
        RECT 15.920 3.520 16.210 4.620 ;
        RECT 18.835 3.520 19.125 4.620 ;
        RECT 24.060 3.520 24.350 4.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 25.440 0.220 ;
        RECT 0.860 0.000 1.150 0.760 ;
        RECT 7.380 0.000 7.670 0.760 ;
        RECT 9.655 0.000 9.945 0.760 ;
        RECT 12.365 0.000 12.655 0.760 ;
        RECT 14.895 0.000 15.185 0.760 ;
        RECT 17.335 0.000 17.625 0.760 ;
        RECT 24.060 0.000 24.350 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.445 0.465 0.760 ;
      RECT 0.175 3.520 0.465 4.120 ;
      RECT 0.215 0.710 0.425 3.570 ;
      RECT 0.605 1.600 0.895 2.625 ;
      RECT 1.330 2.860 1.620 3.465 ;
      RECT 1.800 0.445 2.090 0.760 ;
      RECT 1.800 3.520 2.090 4.120 ;
      RECT 1.840 0.710 2.050 3.570 ;
      RECT 2.310 0.445 2.600 0.760 ;
      RECT 2.310 3.520 2.600 4.120 ;
      RECT 2.350 0.710 2.560 3.570 ;
      RECT 2.740 1.180 3.030 1.785 ;
      RECT 2.740 2.415 3.030 3.045 ;
      RECT 3.170 0.500 3.460 0.945 ;
      RECT 3.170 3.520 3.460 4.120 ;
      RECT 3.210 0.895 3.420 3.570 ;
      RECT 3.600 1.180 3.890 3.045 ;
      RECT 4.030 0.445 4.320 0.760 ;
      RECT 4.030 3.520 4.320 4.120 ;
      RECT 4.070 0.710 4.280 3.570 ;
      RECT 4.460 1.180 4.750 3.045 ;
      RECT 4.890 0.445 5.180 0.760 ;
      RECT 4.890 3.520 5.180 4.120 ;
      RECT 4.930 0.710 5.140 3.570 ;
      RECT 5.320 1.180 5.610 1.785 ;
      RECT 5.320 2.730 5.610 3.045 ;
      RECT 5.750 3.520 6.040 4.120 ;
      RECT 5.790 1.995 6.000 3.570 ;
      RECT 5.895 1.995 7.525 2.205 ;
      RECT 6.140 0.445 6.430 0.760 ;
      RECT 6.180 0.710 6.390 2.205 ;
      RECT 6.730 2.860 7.020 3.465 ;
      RECT 7.100 1.545 7.440 1.815 ;
      RECT 7.380 3.520 7.670 4.120 ;
      RECT 7.420 1.995 7.630 3.570 ;
      RECT 7.890 3.520 8.180 4.120 ;
      RECT 7.930 2.375 8.140 3.570 ;
      RECT 8.320 2.730 8.610 3.045 ;
      RECT 8.715 1.155 9.005 1.470 ;
      RECT 9.145 0.445 9.435 0.760 ;
      RECT 9.185 0.710 9.395 2.665 ;
      RECT 9.535 3.520 9.825 4.120 ;
      RECT 9.575 2.795 9.785 3.570 ;
      RECT 10.125 0.735 10.415 1.760 ;
      RECT 10.520 2.860 10.810 3.885 ;
      RECT 10.950 0.445 11.240 0.760 ;
      RECT 10.990 0.710 11.200 3.085 ;
      RECT 11.460 0.445 11.750 0.760 ;
      RECT 11.500 0.710 11.710 1.825 ;
      RECT 11.605 1.155 12.685 1.365 ;
      RECT 11.715 2.415 12.005 3.020 ;
      RECT 12.110 1.600 12.400 2.205 ;
      RECT 12.540 3.520 12.830 4.120 ;
      RECT 12.580 1.155 12.790 3.570 ;
      RECT 13.050 3.520 13.340 4.120 ;
      RECT 13.090 1.115 13.300 3.570 ;
      RECT 13.520 2.860 13.810 3.885 ;
      RECT 13.915 0.735 14.205 1.760 ;
      RECT 14.385 0.445 14.675 0.760 ;
      RECT 14.425 0.710 14.635 1.405 ;
      RECT 14.840 3.255 15.130 4.120 ;
      RECT 14.880 1.155 15.090 3.305 ;
      RECT 14.985 1.155 16.065 1.365 ;
      RECT 15.270 2.415 15.560 3.020 ;
      RECT 15.665 1.600 15.955 2.205 ;
      RECT 15.920 0.500 16.210 0.945 ;
      RECT 15.960 0.895 16.170 1.365 ;
      RECT 16.430 0.445 16.720 0.760 ;
      RECT 16.470 0.710 16.680 2.205 ;
      RECT 16.575 1.995 17.480 2.205 ;
      RECT 16.685 2.730 16.975 3.045 ;
      RECT 17.080 1.155 17.370 1.470 ;
      RECT 17.335 3.520 17.625 4.120 ;
      RECT 17.375 1.955 17.585 3.570 ;
      RECT 17.845 3.520 18.135 4.120 ;
      RECT 17.885 1.995 18.095 3.570 ;
      RECT 17.990 1.995 19.570 2.205 ;
      RECT 18.100 0.735 18.390 1.340 ;
      RECT 18.555 1.545 18.895 1.815 ;
      RECT 19.035 0.445 19.325 0.760 ;
      RECT 19.075 0.710 19.285 2.205 ;
      RECT 19.425 3.520 19.715 4.120 ;
      RECT 19.465 1.995 19.675 3.570 ;
      RECT 19.855 1.155 20.145 1.470 ;
      RECT 19.855 2.730 20.145 3.045 ;
      RECT 20.285 0.445 20.575 0.760 ;
      RECT 20.285 3.520 20.575 4.120 ;
      RECT 20.325 0.710 20.535 3.570 ;
      RECT 20.715 1.180 21.005 3.045 ;
      RECT 21.145 0.445 21.435 0.760 ;
      RECT 21.145 3.520 21.435 4.120 ;
      RECT 21.185 0.710 21.395 3.570 ;
      RECT 21.575 1.180 21.865 3.045 ;
      RECT 22.005 0.445 22.295 0.760 ;
      RECT 22.005 3.520 22.295 4.120 ;
      RECT 22.045 0.710 22.255 3.570 ;
      RECT 22.435 1.155 22.725 1.470 ;
      RECT 22.435 2.730 22.725 3.045 ;
      RECT 22.865 0.500 23.155 0.945 ;
      RECT 22.865 3.520 23.155 4.120 ;
      RECT 22.905 0.895 23.115 3.570 ;
      RECT 23.375 0.445 23.665 0.760 ;
      RECT 23.375 3.520 23.665 4.120 ;
      RECT 23.415 0.710 23.625 3.570 ;
      RECT 23.805 2.730 24.095 3.045 ;
      RECT 24.290 1.545 24.630 1.815 ;
      RECT 24.770 0.500 25.060 0.945 ;
      RECT 24.770 3.520 25.060 4.120 ;
      RECT 24.810 0.895 25.020 3.570 ;
    LAYER Metal2 ;
      RECT 0.175 1.580 0.415 1.780 ;
      RECT 0.175 1.580 5.610 1.780 ;
      RECT 0.605 2.420 0.845 2.620 ;
      RECT 1.330 3.260 1.570 3.460 ;
      RECT 1.330 3.260 15.130 3.460 ;
      RECT 2.740 2.840 2.980 3.040 ;
      RECT 2.790 1.580 2.980 1.780 ;
      RECT 2.790 2.420 3.030 2.620 ;
      RECT 3.170 0.740 3.410 0.940 ;
      RECT 3.170 0.740 14.205 0.940 ;
      RECT 3.650 2.840 3.840 3.040 ;
      RECT 4.030 2.420 4.270 2.620 ;
      RECT 4.030 2.420 9.435 2.620 ;
      RECT 4.510 2.840 4.700 3.040 ;
      RECT 4.890 2.000 5.130 2.200 ;
      RECT 4.890 2.000 15.955 2.200 ;
      RECT 5.370 1.580 5.610 1.780 ;
      RECT 5.370 2.840 5.610 3.040 ;
      RECT 6.780 3.260 6.970 3.460 ;
      RECT 7.125 1.580 7.365 1.780 ;
      RECT 7.125 1.580 11.750 1.780 ;
      RECT 7.940 2.420 8.130 2.620 ;
      RECT 8.320 2.840 8.560 3.040 ;
      RECT 8.320 2.840 16.975 3.040 ;
      RECT 8.715 1.160 8.955 1.360 ;
      RECT 8.715 1.160 17.370 1.360 ;
      RECT 9.195 2.420 9.435 2.620 ;
      RECT 9.585 2.840 9.775 3.040 ;
      RECT 10.175 0.740 10.365 0.940 ;
      RECT 10.520 3.680 10.760 3.880 ;
      RECT 10.520 3.680 22.295 3.880 ;
      RECT 11.000 2.840 11.190 3.040 ;
      RECT 11.510 1.580 11.750 1.780 ;
      RECT 11.715 2.420 11.955 2.620 ;
      RECT 11.715 2.420 20.575 2.620 ;
      RECT 12.160 2.000 12.350 2.200 ;
      RECT 12.540 1.580 12.780 1.780 ;
      RECT 12.540 1.580 24.605 1.780 ;
      RECT 13.100 1.160 13.290 1.360 ;
      RECT 13.570 3.680 13.760 3.880 ;
      RECT 13.965 0.740 14.205 0.940 ;
      RECT 14.435 1.160 14.625 1.360 ;
      RECT 14.890 3.260 15.130 3.460 ;
      RECT 15.320 2.420 15.510 2.620 ;
      RECT 15.715 2.000 15.955 2.200 ;
      RECT 15.920 0.740 16.160 0.940 ;
      RECT 15.920 0.740 18.390 0.940 ;
      RECT 16.735 2.840 16.975 3.040 ;
      RECT 17.130 1.160 17.370 1.360 ;
      RECT 17.335 2.000 17.575 2.200 ;
      RECT 17.335 2.000 21.435 2.200 ;
      RECT 18.150 0.740 18.390 0.940 ;
      RECT 18.630 1.580 18.820 1.780 ;
      RECT 19.855 1.160 20.095 1.360 ;
      RECT 19.855 1.160 23.665 1.360 ;
      RECT 19.855 2.840 20.095 3.040 ;
      RECT 20.335 2.420 20.575 2.620 ;
      RECT 20.765 2.840 20.955 3.040 ;
      RECT 21.195 2.000 21.435 2.200 ;
      RECT 21.625 2.840 21.815 3.040 ;
      RECT 22.055 3.680 22.295 3.880 ;
      RECT 22.485 1.160 22.675 1.360 ;
      RECT 22.485 2.840 22.675 3.040 ;
      RECT 23.425 1.160 23.665 1.360 ;
      RECT 23.855 2.840 24.095 3.040 ;
      RECT 24.365 1.580 24.605 1.780 ;
  END
END hzdff_1

END LIBRARY
