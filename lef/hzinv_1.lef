# hzinv_1: written by colser.generate from cells/hzinv_1.cdl and cells/hzinv_1.toml

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hzinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hzinv_1 0 0 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.930 1.580 3.690 1.780 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.435 1.160 4.185 1.360 ;
    END
  END A2
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.180 2.000 1.675 2.200 ;
    END
  END Y1
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.930 2.420 3.650 2.620 ;
    END
  END Y2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
        RECT 1.185 2.680 1.475 3.780 ;
        RECT 4.150 2.680 4.440 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 0.180 0.000 0.470 0.760 ;
        RECT 1.895 0.000 2.185 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 2.680 0.470 3.280 ;
      RECT 0.220 1.955 0.430 2.730 ;
      RECT 0.435 1.155 0.725 1.470 ;
      RECT 0.905 1.545 1.245 1.815 ;
      RECT 1.385 0.445 1.675 0.760 ;
      RECT 1.425 0.710 1.635 2.245 ;
      RECT 3.145 2.415 3.435 3.280 ;
      RECT 3.185 1.995 3.395 2.465 ;
      RECT 3.290 1.995 4.470 2.205 ;
      RECT 3.375 1.545 3.715 1.815 ;
      RECT 3.895 1.155 4.185 1.470 ;
      RECT 4.325 0.445 4.615 0.760 ;
      RECT 4.365 0.710 4.575 2.205 ;
    LAYER Metal2 ;
      RECT 0.180 2.000 0.420 2.200 ;
      RECT 0.435 1.160 0.675 1.360 ;
      RECT 0.930 1.580 1.170 1.780 ;
      RECT 1.435 2.000 1.675 2.200 ;
      RECT 3.450 1.580 3.690 1.780 ;
      RECT 3.945 1.160 4.185 1.360 ;
  END
END hzinv_1

END LIBRARY
