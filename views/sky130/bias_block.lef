VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_block
  CLASS BLOCK ;
  FOREIGN bias_block 0 0 ;
  ORIGIN 1.055 0.325 ;
  SIZE 18.095 BY 11.590 ;
  PIN VCTRL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.655 -0.325 16.915 7.480 ;
    END
  END VCTRL
  PIN VBP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 5.415 0.410 15.690 0.670 ;
        RECT 5.415 0.670 5.675 0.900 ;
        RECT 15.430 0.670 15.690 11.265 ;
    END
  END VBP
  PIN VBN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 2.965 0.580 3.225 9.740 ;
        RECT 2.965 9.740 4.480 10.000 ;
        RECT 2.965 10.000 3.225 11.265 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -1.055 -0.240 17.040 0.240 ;
        RECT 0.000 0.240 0.290 0.670 ;
        RECT 7.090 0.240 7.380 1.195 ;
        RECT 13.790 0.240 14.080 1.195 ;
        RECT 6.630 1.195 7.380 1.485 ;
        RECT 8.765 0.240 9.055 1.485 ;
        RECT 10.440 0.240 10.730 1.485 ;
        RECT 12.115 0.240 12.405 1.485 ;
        RECT 13.330 1.195 14.080 1.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.500 8.565 -0.210 10.755 ;
        RECT 4.620 9.725 4.910 10.755 ;
        RECT 11.185 8.905 14.035 10.755 ;
        RECT -1.055 10.755 17.040 11.235 ;
    END
  END VSS
  PIN P1
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 4.620 4.945 4.940 5.205 ;
        RECT 4.650 5.205 4.910 11.265 ;
    END
  END P1
  PIN N1
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 2.170 7.190 2.490 7.450 ;
        RECT 2.200 7.450 2.460 11.265 ;
    END
  END N1
  OBS
    LAYER li1 ;
      RECT -0.875 -0.085 16.860 0.085 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 6.705 1.175 6.875 1.505 ;
      RECT 8.380 1.175 8.550 1.505 ;
      RECT 10.055 1.175 10.225 1.505 ;
      RECT 11.730 1.175 11.900 1.505 ;
      RECT 13.405 1.175 13.575 1.505 ;
      RECT 0.060 0.440 0.230 1.805 ;
      RECT 1.340 0.795 1.510 1.945 ;
      RECT 3.010 0.655 3.180 4.665 ;
      RECT 5.460 0.655 5.630 4.665 ;
      RECT 2.230 0.935 2.400 5.160 ;
      RECT 3.790 0.935 3.960 5.160 ;
      RECT 4.680 0.935 4.850 5.160 ;
      RECT 6.240 0.935 6.410 5.160 ;
      RECT 1.785 4.910 1.955 5.240 ;
      RECT 4.235 4.910 4.405 5.240 ;
      RECT 7.150 1.255 7.320 5.480 ;
      RECT 8.825 1.255 8.995 5.480 ;
      RECT 10.500 1.255 10.670 5.480 ;
      RECT 12.175 1.255 12.345 5.480 ;
      RECT 13.850 1.255 14.020 5.480 ;
      RECT 7.930 1.750 8.100 5.760 ;
      RECT 9.605 1.750 9.775 5.760 ;
      RECT 11.280 1.750 11.450 5.760 ;
      RECT 12.955 1.750 13.125 5.760 ;
      RECT 14.630 1.750 14.800 5.760 ;
      RECT 1.785 7.155 1.955 7.485 ;
      RECT 16.700 7.155 16.870 7.485 ;
      RECT 1.340 7.450 1.510 8.350 ;
      RECT 12.525 7.450 12.695 8.690 ;
      RECT -0.440 7.680 -0.270 8.795 ;
      RECT -0.885 8.545 -0.715 8.875 ;
      RECT 11.245 7.680 11.415 9.135 ;
      RECT 13.805 7.680 13.975 9.135 ;
      RECT 14.250 8.885 14.420 9.215 ;
      RECT 2.230 7.235 2.400 9.610 ;
      RECT 3.790 7.235 3.960 9.610 ;
      RECT 5.460 7.450 5.630 9.610 ;
      RECT 3.010 7.580 3.180 9.740 ;
      RECT 4.680 7.580 4.850 9.955 ;
      RECT 4.235 9.705 4.405 10.035 ;
      RECT 14.695 7.235 14.865 10.350 ;
      RECT 16.255 7.235 16.425 10.350 ;
      RECT 15.475 7.640 15.645 10.540 ;
      RECT -0.920 10.910 16.905 11.080 ;
    LAYER met1 ;
      RECT 2.965 0.580 3.225 0.595 ;
      RECT 2.950 0.595 3.240 0.885 ;
      RECT 2.965 0.885 3.225 0.900 ;
      RECT 5.415 0.580 5.675 0.595 ;
      RECT 5.400 0.595 5.690 0.885 ;
      RECT 5.415 0.885 5.675 0.900 ;
      RECT 8.335 0.380 8.595 1.195 ;
      RECT 8.305 1.195 8.625 1.485 ;
      RECT 10.010 0.380 10.270 1.195 ;
      RECT 9.980 1.195 10.300 1.485 ;
      RECT 11.685 0.380 11.945 1.195 ;
      RECT 11.655 1.195 11.975 1.485 ;
      RECT 1.710 4.930 2.030 5.220 ;
      RECT 4.160 4.930 4.480 5.220 ;
      RECT 4.620 4.930 6.470 5.220 ;
      RECT -0.460 0.380 -0.140 1.715 ;
      RECT -0.460 1.715 1.570 2.005 ;
      RECT -0.460 2.005 -0.140 5.790 ;
      RECT -0.460 5.790 5.705 6.080 ;
      RECT 7.870 5.530 8.160 5.820 ;
      RECT 7.885 5.820 8.145 6.235 ;
      RECT 14.570 5.530 14.860 5.820 ;
      RECT 14.585 5.820 14.845 6.235 ;
      RECT 15.000 0.780 15.260 6.235 ;
      RECT 2.170 4.930 4.020 5.220 ;
      RECT 3.730 5.220 4.020 5.360 ;
      RECT 3.730 5.360 7.380 5.650 ;
      RECT 7.090 5.650 7.380 6.345 ;
      RECT 7.075 6.345 7.395 6.605 ;
      RECT 9.545 5.530 9.835 5.820 ;
      RECT 9.560 5.820 9.820 6.635 ;
      RECT 12.895 5.530 13.185 5.820 ;
      RECT 12.910 5.820 13.170 6.635 ;
      RECT 11.220 5.530 11.510 5.820 ;
      RECT 11.235 5.820 11.495 7.035 ;
      RECT 2.170 7.175 4.020 7.465 ;
      RECT 12.465 7.175 16.485 7.465 ;
      RECT 12.465 7.465 12.755 7.680 ;
      RECT 5.415 7.375 5.675 7.390 ;
      RECT 5.400 7.390 5.690 7.680 ;
      RECT 5.415 7.680 5.675 7.695 ;
      RECT 16.625 7.175 16.945 7.605 ;
      RECT 14.970 7.605 16.945 7.895 ;
      RECT -0.960 6.220 6.935 6.510 ;
      RECT 6.645 6.510 6.935 6.745 ;
      RECT 6.630 6.745 6.950 7.005 ;
      RECT -0.960 6.510 -0.640 7.175 ;
      RECT -0.960 7.175 2.030 7.465 ;
      RECT 1.280 7.465 1.570 7.680 ;
      RECT -0.960 7.465 -0.640 8.855 ;
      RECT 14.175 8.905 14.495 9.195 ;
      RECT 2.965 9.495 3.225 9.510 ;
      RECT 2.950 9.510 3.240 9.800 ;
      RECT 2.965 9.800 3.225 9.815 ;
      RECT 4.160 9.725 4.480 10.015 ;
      RECT 15.430 10.295 15.690 10.310 ;
      RECT 15.415 10.310 15.705 10.600 ;
      RECT 15.430 10.600 15.690 10.615 ;
    LAYER met2 ;
      RECT 6.630 0.810 15.290 1.070 ;
      RECT 1.740 4.915 2.000 5.805 ;
      RECT 1.710 5.805 2.030 6.065 ;
      RECT 4.190 4.915 4.450 5.805 ;
      RECT 4.160 5.805 4.480 6.065 ;
      RECT 6.630 5.945 15.290 6.205 ;
      RECT 6.630 6.345 15.290 6.605 ;
      RECT 6.630 6.745 15.290 7.005 ;
      RECT 5.385 5.805 5.705 6.065 ;
      RECT 5.415 6.065 5.675 7.695 ;
      RECT 14.205 7.620 15.290 7.880 ;
      RECT 14.205 7.880 14.465 9.210 ;
  END
END bias_block

END LIBRARY
