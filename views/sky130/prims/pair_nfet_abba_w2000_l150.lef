VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_nfet_abba_w2000_l150
  CLASS BLOCK ;
  FOREIGN pair_nfet_abba_w2000_l150 0 0 ;
  ORIGIN 0.485 2.555 ;
  SIZE 8.260 BY 5.975 ;
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.460 -1.205 7.775 -0.945 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.460 -1.605 7.775 -1.345 ;
    END
  END GB
  PIN DA
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.460 2.730 7.775 2.990 ;
    END
  END DA
  PIN DB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.460 3.130 7.775 3.390 ;
    END
  END DB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.460 -0.805 7.775 -0.545 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.460 -2.525 7.775 -2.045 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -0.325 -2.370 7.640 -2.200 ;
      RECT -0.385 -0.440 -0.215 -0.110 ;
      RECT 0.940 -0.440 1.110 -0.110 ;
      RECT 2.265 -0.440 2.435 -0.110 ;
      RECT 3.590 -0.440 3.760 -0.110 ;
      RECT 4.915 -0.440 5.085 -0.110 ;
      RECT 6.240 -0.440 6.410 -0.110 ;
      RECT 0.060 -0.360 0.230 2.015 ;
      RECT 1.385 -0.360 1.555 2.015 ;
      RECT 2.710 -0.360 2.880 2.015 ;
      RECT 4.035 -0.360 4.205 2.015 ;
      RECT 5.360 -0.360 5.530 2.015 ;
      RECT 6.685 -0.360 6.855 2.015 ;
      RECT 0.490 -0.015 0.660 2.145 ;
      RECT 1.815 -0.015 1.985 2.145 ;
      RECT 3.140 -0.015 3.310 2.145 ;
      RECT 4.465 -0.015 4.635 2.145 ;
      RECT 5.790 -0.015 5.960 2.145 ;
      RECT 7.115 -0.015 7.285 2.145 ;
    LAYER met1 ;
      RECT 0.015 -0.835 0.275 -0.420 ;
      RECT -0.460 -0.420 0.290 -0.130 ;
      RECT 0.895 -1.235 1.155 -0.420 ;
      RECT 0.865 -0.420 1.185 -0.130 ;
      RECT 1.340 -0.835 1.600 -0.420 ;
      RECT 1.325 -0.420 1.615 -0.130 ;
      RECT 2.220 -1.635 2.480 -0.420 ;
      RECT 2.190 -0.420 2.510 -0.130 ;
      RECT 2.665 -0.835 2.925 -0.420 ;
      RECT 2.650 -0.420 2.940 -0.130 ;
      RECT 3.545 -1.635 3.805 -0.420 ;
      RECT 3.515 -0.420 3.835 -0.130 ;
      RECT 3.990 -0.835 4.250 -0.420 ;
      RECT 3.975 -0.420 4.265 -0.130 ;
      RECT 4.870 -1.235 5.130 -0.420 ;
      RECT 4.840 -0.420 5.160 -0.130 ;
      RECT 5.315 -0.835 5.575 -0.420 ;
      RECT 5.300 -0.420 5.590 -0.130 ;
      RECT 6.640 -0.835 6.900 -0.420 ;
      RECT 6.165 -0.420 6.915 -0.130 ;
      RECT 0.430 1.915 0.720 2.205 ;
      RECT 0.445 2.205 0.705 2.620 ;
      RECT 7.055 1.915 7.345 2.205 ;
      RECT 7.070 2.205 7.330 2.620 ;
      RECT 7.485 -0.835 7.745 2.620 ;
      RECT 1.755 1.915 2.045 2.205 ;
      RECT 1.770 2.205 2.030 3.020 ;
      RECT 5.730 1.915 6.020 2.205 ;
      RECT 5.745 2.205 6.005 3.020 ;
      RECT 3.080 1.915 3.370 2.205 ;
      RECT 3.095 2.205 3.355 3.420 ;
      RECT 4.405 1.915 4.695 2.205 ;
      RECT 4.420 2.205 4.680 3.420 ;
    LAYER met2 ;
      RECT -0.460 2.330 7.775 2.590 ;
  END
END pair_nfet_abba_w2000_l150

END LIBRARY
