# hzinv_1: written by colser.generate from cells/hzinv_1.cdl and cells/hzinv_1.toml

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hzinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hzinv_1 0 0 ;
  SIZE 5.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.980 1.580 4.705 1.780 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.475 1.160 4.210 1.360 ;
    END
  END A2
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 0.740 1.030 0.940 ;
    END
  END Y1
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.275 0.740 3.995 0.940 ;
    END
  END Y2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.320 2.680 0.610 3.780 ;
        RECT 2.240 2.680 2.530 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.280 0.220 ;
        RECT 1.730 0.000 2.020 0.760 ;
        RECT 4.670 0.000 4.960 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.525 0.500 0.815 0.945 ;
      RECT 0.565 0.895 0.775 2.205 ;
      RECT 0.670 1.995 1.875 2.205 ;
      RECT 0.955 1.545 1.295 1.815 ;
      RECT 1.475 1.155 1.765 1.470 ;
      RECT 1.730 2.680 2.020 3.280 ;
      RECT 1.770 1.995 1.980 2.730 ;
      RECT 3.490 0.500 3.780 0.945 ;
      RECT 3.530 0.895 3.740 2.205 ;
      RECT 3.635 1.995 4.815 2.205 ;
      RECT 3.920 1.155 4.210 1.470 ;
      RECT 4.390 1.545 4.730 1.815 ;
      RECT 4.670 2.680 4.960 3.280 ;
      RECT 4.710 1.995 4.920 2.730 ;
    LAYER Metal2 ;
      RECT 0.980 1.580 1.220 1.780 ;
      RECT 1.475 1.160 1.715 1.360 ;
      RECT 3.970 1.160 4.210 1.360 ;
      RECT 4.465 1.580 4.705 1.780 ;
  END
END hzinv_1

END LIBRARY
