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
        RECT 0.955 1.160 4.535 1.360 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.435 1.580 5.015 1.780 ;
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
        RECT 3.775 2.420 4.495 2.620 ;
    END
  END Y2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
        RECT 0.315 2.680 0.605 3.780 ;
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
        RECT 1.690 0.000 1.980 0.760 ;
        RECT 3.990 0.000 4.280 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.525 0.500 0.815 0.945 ;
      RECT 0.565 0.895 0.775 2.205 ;
      RECT 0.670 1.995 1.835 2.205 ;
      RECT 0.955 1.155 1.245 1.470 ;
      RECT 1.435 1.155 1.725 1.785 ;
      RECT 1.690 2.680 1.980 3.280 ;
      RECT 1.730 1.995 1.940 2.730 ;
      RECT 3.990 2.415 4.280 3.280 ;
      RECT 4.030 1.995 4.240 2.465 ;
      RECT 4.135 1.995 5.300 2.205 ;
      RECT 4.245 1.155 4.535 1.470 ;
      RECT 4.725 1.155 5.015 1.785 ;
      RECT 5.155 0.445 5.445 0.760 ;
      RECT 5.195 0.710 5.405 2.205 ;
    LAYER Metal2 ;
      RECT 0.955 1.160 1.195 1.360 ;
      RECT 1.435 1.580 1.675 1.780 ;
      RECT 4.295 1.160 4.535 1.360 ;
      RECT 4.775 1.580 5.015 1.780 ;
  END
END hzinv_1

END LIBRARY
