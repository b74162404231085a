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
        RECT 0.520 1.160 4.760 1.360 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.915 2.000 4.365 2.200 ;
    END
  END A2
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.130 0.740 1.850 0.940 ;
    END
  END Y1
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.430 1.580 4.150 1.780 ;
    END
  END Y2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.265 2.680 0.555 3.780 ;
        RECT 4.725 2.680 5.015 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.280 0.220 ;
        RECT 0.265 0.000 0.555 0.760 ;
        RECT 4.725 0.000 5.015 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.520 1.155 0.810 1.470 ;
      RECT 0.915 1.890 1.205 2.205 ;
      RECT 1.345 0.500 1.635 0.945 ;
      RECT 1.345 2.680 1.635 3.280 ;
      RECT 1.385 0.895 1.595 2.730 ;
      RECT 3.645 0.445 3.935 0.760 ;
      RECT 3.645 2.680 3.935 3.280 ;
      RECT 3.685 0.710 3.895 2.730 ;
      RECT 4.075 1.890 4.365 2.205 ;
      RECT 4.470 1.155 4.760 1.470 ;
    LAYER Metal2 ;
      RECT 0.520 1.160 0.760 1.360 ;
      RECT 0.915 2.000 1.155 2.200 ;
      RECT 4.125 2.000 4.365 2.200 ;
      RECT 4.520 1.160 4.760 1.360 ;
  END
END hzinv_1

END LIBRARY
