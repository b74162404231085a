# hzinv_1: written by colser.generate from cells/hzinv_1.cdl and cells/hzinv_1.toml

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hzinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hzinv_1 0 0 ;
  SIZE 5.760 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.710 1.160 1.430 1.360 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.420 1.580 5.015 1.780 ;
    END
  END A2
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.280 0.740 1.000 0.940 ;
    END
  END Y1
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.760 2.420 4.480 2.620 ;
    END
  END Y2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
        RECT 0.290 2.680 0.580 3.780 ;
        RECT 4.980 2.680 5.270 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.760 0.220 ;
        RECT 1.675 0.000 1.965 0.760 ;
        RECT 3.975 0.000 4.265 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.495 0.500 0.785 0.945 ;
      RECT 0.535 0.895 0.745 2.205 ;
      RECT 0.640 1.995 1.820 2.205 ;
      RECT 0.925 1.155 1.215 1.470 ;
      RECT 1.070 1.155 4.375 1.365 ;
      RECT 1.395 1.545 1.735 1.815 ;
      RECT 1.675 2.680 1.965 3.280 ;
      RECT 1.715 1.995 1.925 2.730 ;
      RECT 3.975 2.415 4.265 3.280 ;
      RECT 4.015 1.995 4.225 2.465 ;
      RECT 4.120 1.995 5.325 2.205 ;
      RECT 4.230 1.155 4.520 1.470 ;
      RECT 4.700 1.545 5.040 1.815 ;
      RECT 5.180 0.445 5.470 0.760 ;
      RECT 5.220 0.710 5.430 2.205 ;
    LAYER Metal2 ;
      RECT 1.420 1.580 1.660 1.780 ;
      RECT 4.775 1.580 5.015 1.780 ;
  END
END hzinv_1

END LIBRARY
