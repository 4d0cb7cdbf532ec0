VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_pfet_1x4_w4000_l4000_d2_ring
  CLASS BLOCK ;
  FOREIGN mirror_pfet_1x4_w4000_l4000_d2_ring 0 0 ;
  ORIGIN 1.365 2.200 ;
  SIZE 49.050 BY 8.590 ;
  PIN IN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT -0.460 -1.205 46.800 -0.945 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.460 4.730 46.800 4.990 ;
    END
  END OUT
  PIN S
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT -0.460 -0.805 46.800 -0.545 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -1.125 -1.960 47.445 -1.670 ;
        RECT -1.125 -1.670 -0.835 5.860 ;
        RECT 47.155 -1.670 47.445 5.860 ;
        RECT -1.125 5.860 47.445 6.150 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -0.385 -0.440 -0.215 -0.110 ;
      RECT 4.790 -0.440 4.960 -0.110 ;
      RECT 9.965 -0.440 10.135 -0.110 ;
      RECT 15.140 -0.440 15.310 -0.110 ;
      RECT 20.315 -0.440 20.485 -0.110 ;
      RECT 25.490 -0.440 25.660 -0.110 ;
      RECT 30.665 -0.440 30.835 -0.110 ;
      RECT 35.840 -0.440 36.010 -0.110 ;
      RECT 41.015 -0.440 41.185 -0.110 ;
      RECT 0.060 -0.360 0.230 3.865 ;
      RECT 5.235 -0.360 5.405 3.865 ;
      RECT 10.410 -0.360 10.580 3.865 ;
      RECT 15.585 -0.360 15.755 3.865 ;
      RECT 20.760 -0.360 20.930 3.865 ;
      RECT 25.935 -0.360 26.105 3.865 ;
      RECT 31.110 -0.360 31.280 3.865 ;
      RECT 36.285 -0.360 36.455 3.865 ;
      RECT 41.460 -0.360 41.630 3.865 ;
      RECT 4.340 0.135 4.510 4.145 ;
      RECT 9.515 0.135 9.685 4.145 ;
      RECT 14.690 0.135 14.860 4.145 ;
      RECT 19.865 0.135 20.035 4.145 ;
      RECT 25.040 0.135 25.210 4.145 ;
      RECT 30.215 0.135 30.385 4.145 ;
      RECT 35.390 0.135 35.560 4.145 ;
      RECT 40.565 0.135 40.735 4.145 ;
      RECT 45.740 0.135 45.910 4.145 ;
      RECT -1.145 -1.980 47.465 -1.650 ;
      RECT -1.145 -1.650 -0.815 5.840 ;
      RECT 47.135 -1.650 47.465 5.840 ;
      RECT -1.145 5.840 47.465 6.170 ;
    LAYER met1 ;
      RECT 0.015 -0.835 0.275 -0.420 ;
      RECT -0.460 -0.420 0.290 -0.130 ;
      RECT 5.190 -0.835 5.450 -0.420 ;
      RECT 4.715 -0.420 5.465 -0.130 ;
      RECT 9.920 -1.235 10.180 -0.420 ;
      RECT 9.890 -0.420 10.210 -0.130 ;
      RECT 10.365 -0.835 10.625 -0.420 ;
      RECT 10.350 -0.420 10.640 -0.130 ;
      RECT 15.095 -1.235 15.355 -0.420 ;
      RECT 15.065 -0.420 15.385 -0.130 ;
      RECT 15.540 -0.835 15.800 -0.420 ;
      RECT 15.525 -0.420 15.815 -0.130 ;
      RECT 20.270 -1.235 20.530 -0.420 ;
      RECT 20.240 -0.420 20.560 -0.130 ;
      RECT 20.715 -0.835 20.975 -0.420 ;
      RECT 20.700 -0.420 20.990 -0.130 ;
      RECT 25.445 -1.235 25.705 -0.420 ;
      RECT 25.415 -0.420 25.735 -0.130 ;
      RECT 25.890 -0.835 26.150 -0.420 ;
      RECT 25.875 -0.420 26.165 -0.130 ;
      RECT 30.620 -1.235 30.880 -0.420 ;
      RECT 30.590 -0.420 30.910 -0.130 ;
      RECT 31.065 -0.835 31.325 -0.420 ;
      RECT 31.050 -0.420 31.340 -0.130 ;
      RECT 36.240 -0.835 36.500 -0.420 ;
      RECT 35.765 -0.420 36.515 -0.130 ;
      RECT 41.415 -0.835 41.675 -0.420 ;
      RECT 40.940 -0.420 41.690 -0.130 ;
      RECT 4.280 3.915 4.570 4.205 ;
      RECT 4.295 4.205 4.555 4.620 ;
      RECT 9.455 3.915 9.745 4.205 ;
      RECT 9.470 4.205 9.730 4.620 ;
      RECT 40.505 3.915 40.795 4.205 ;
      RECT 40.520 4.205 40.780 4.620 ;
      RECT 45.680 3.915 45.970 4.205 ;
      RECT 45.695 4.205 45.955 4.620 ;
      RECT 46.110 -0.835 46.370 4.620 ;
      RECT 14.630 3.915 14.920 4.205 ;
      RECT 14.645 4.205 14.905 5.020 ;
      RECT 19.805 3.915 20.095 4.205 ;
      RECT 19.820 4.205 20.080 5.020 ;
      RECT 30.155 3.915 30.445 4.205 ;
      RECT 30.170 4.205 30.430 5.020 ;
      RECT 35.330 3.915 35.620 4.205 ;
      RECT 35.345 4.205 35.605 5.020 ;
      RECT 24.980 3.915 25.270 4.205 ;
      RECT 24.995 4.205 25.255 5.420 ;
      RECT 46.510 -1.235 46.770 5.420 ;
    LAYER met2 ;
      RECT -0.460 4.330 46.800 4.590 ;
      RECT -0.460 5.130 46.800 5.390 ;
  END
END mirror_pfet_1x4_w4000_l4000_d2_ring

END LIBRARY
