VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_block
  CLASS BLOCK ;
  FOREIGN bias_block 0 0 ;
  ORIGIN 1.555 0.325 ;
  SIZE 42.305 BY 15.880 ;
  PIN VCTRL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 35.505 -0.325 35.765 8.970 ;
    END
  END VCTRL
  PIN VBP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 33.770 1.310 34.050 1.680 ;
        RECT 12.415 0.580 12.675 2.900 ;
        RECT 33.780 1.680 34.040 2.900 ;
        RECT 12.415 2.900 34.040 3.160 ;
        RECT 33.780 3.160 34.040 15.555 ;
    END
  END VBP
  PIN VBN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 7.965 0.580 8.225 9.730 ;
        RECT 7.965 9.730 10.480 9.990 ;
        RECT 7.965 9.990 8.225 10.130 ;
        RECT 7.955 10.130 8.235 10.500 ;
        RECT 7.965 10.500 8.225 15.555 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -1.555 -0.240 40.750 0.240 ;
        RECT 0.000 0.240 0.290 0.670 ;
        RECT 36.395 0.240 36.685 0.670 ;
        RECT 15.090 0.240 15.380 3.685 ;
        RECT 31.140 0.240 31.430 3.685 ;
        RECT 14.630 3.685 15.380 3.975 ;
        RECT 17.765 0.240 18.055 3.975 ;
        RECT 20.440 0.240 20.730 3.975 ;
        RECT 23.115 0.240 23.405 3.975 ;
        RECT 25.790 0.240 26.080 3.975 ;
        RECT 28.465 0.240 28.755 3.975 ;
        RECT 30.680 3.685 31.430 3.975 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 27.035 11.575 31.885 11.865 ;
        RECT -1.000 9.635 -0.710 15.045 ;
        RECT 10.620 9.715 10.910 15.045 ;
        RECT 27.035 11.865 27.325 15.045 ;
        RECT 31.595 11.865 31.885 15.045 ;
        RECT 37.675 9.635 37.965 15.045 ;
        RECT 39.845 9.635 40.135 15.045 ;
        RECT -1.555 15.045 40.750 15.525 ;
    END
  END VSS
  PIN P1
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 10.620 6.945 10.940 7.205 ;
        RECT 10.650 7.205 10.910 15.555 ;
    END
  END P1
  PIN N1
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 6.170 8.680 6.490 8.940 ;
        RECT 6.200 8.940 6.460 15.555 ;
    END
  END N1
  OBS
    LAYER li1 ;
      RECT -1.375 -0.085 40.570 0.085 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 36.010 0.360 36.180 0.690 ;
      RECT 36.455 0.440 36.625 1.175 ;
      RECT 38.625 0.655 38.795 1.175 ;
      RECT 0.060 0.440 0.230 1.215 ;
      RECT 37.735 0.845 37.905 1.365 ;
      RECT 5.340 0.885 5.510 1.445 ;
      RECT 39.905 0.845 40.075 1.580 ;
      RECT 40.350 1.330 40.520 1.660 ;
      RECT 14.705 3.665 14.875 3.995 ;
      RECT 17.380 3.665 17.550 3.995 ;
      RECT 20.055 3.665 20.225 3.995 ;
      RECT 22.730 3.665 22.900 3.995 ;
      RECT 25.405 3.665 25.575 3.995 ;
      RECT 28.080 3.665 28.250 3.995 ;
      RECT 30.755 3.665 30.925 3.995 ;
      RECT 8.010 0.655 8.180 6.685 ;
      RECT 12.460 0.655 12.630 6.685 ;
      RECT 15.150 3.745 15.320 6.960 ;
      RECT 17.825 3.745 17.995 6.960 ;
      RECT 20.500 3.745 20.670 6.960 ;
      RECT 23.175 3.745 23.345 6.960 ;
      RECT 25.850 3.745 26.020 6.960 ;
      RECT 28.525 3.745 28.695 6.960 ;
      RECT 31.200 3.745 31.370 6.960 ;
      RECT 6.230 0.915 6.400 7.160 ;
      RECT 9.790 0.915 9.960 7.160 ;
      RECT 10.680 0.915 10.850 7.160 ;
      RECT 14.240 0.915 14.410 7.160 ;
      RECT 5.785 6.910 5.955 7.240 ;
      RECT 10.235 6.910 10.405 7.240 ;
      RECT 16.930 4.250 17.100 7.250 ;
      RECT 19.605 4.250 19.775 7.250 ;
      RECT 22.280 4.250 22.450 7.250 ;
      RECT 24.955 4.250 25.125 7.250 ;
      RECT 27.630 4.250 27.800 7.250 ;
      RECT 30.305 4.250 30.475 7.250 ;
      RECT 32.980 4.250 33.150 7.250 ;
      RECT 5.785 8.645 5.955 8.975 ;
      RECT 35.550 8.645 35.720 8.975 ;
      RECT 5.340 8.940 5.510 9.460 ;
      RECT 36.455 8.940 36.625 9.460 ;
      RECT 38.625 8.940 38.795 9.460 ;
      RECT 12.460 8.940 12.630 9.500 ;
      RECT -0.940 9.130 -0.770 9.865 ;
      RECT 37.735 9.130 37.905 9.865 ;
      RECT 39.905 9.130 40.075 9.865 ;
      RECT -1.385 9.615 -1.215 9.945 ;
      RECT 10.680 9.170 10.850 9.945 ;
      RECT 38.180 9.615 38.350 9.945 ;
      RECT 40.350 9.615 40.520 9.945 ;
      RECT 10.235 9.695 10.405 10.025 ;
      RECT 6.230 8.725 6.400 11.100 ;
      RECT 9.790 8.725 9.960 11.100 ;
      RECT 8.010 9.070 8.180 11.230 ;
      RECT 29.375 8.940 29.545 11.450 ;
      RECT 27.095 9.080 27.265 11.805 ;
      RECT 31.655 9.080 31.825 11.805 ;
      RECT 32.100 11.555 32.270 11.885 ;
      RECT 32.545 8.725 32.715 14.600 ;
      RECT 35.105 8.725 35.275 14.600 ;
      RECT 33.825 9.170 33.995 14.830 ;
      RECT -1.420 15.200 40.615 15.370 ;
    LAYER met1 ;
      RECT 35.935 0.380 36.255 0.670 ;
      RECT 7.965 0.580 8.225 0.595 ;
      RECT 7.950 0.595 8.240 0.885 ;
      RECT 7.965 0.885 8.225 0.900 ;
      RECT 12.415 0.580 12.675 0.595 ;
      RECT 12.400 0.595 12.690 0.885 ;
      RECT 12.415 0.885 12.675 0.900 ;
      RECT 38.580 0.580 38.840 0.595 ;
      RECT 38.565 0.595 38.855 0.885 ;
      RECT 38.580 0.885 38.840 0.900 ;
      RECT 37.675 1.135 37.965 1.350 ;
      RECT 37.675 1.350 40.135 1.640 ;
      RECT 40.275 1.350 40.595 1.640 ;
      RECT 17.335 2.870 17.595 3.685 ;
      RECT 17.305 3.685 17.625 3.975 ;
      RECT 20.010 2.870 20.270 3.685 ;
      RECT 19.980 3.685 20.300 3.975 ;
      RECT 22.685 2.870 22.945 3.685 ;
      RECT 22.655 3.685 22.975 3.975 ;
      RECT 25.360 2.870 25.620 3.685 ;
      RECT 25.330 3.685 25.650 3.975 ;
      RECT 28.035 2.870 28.295 3.685 ;
      RECT 28.005 3.685 28.325 3.975 ;
      RECT 5.710 6.930 6.030 7.220 ;
      RECT 10.160 6.930 10.480 7.220 ;
      RECT 10.620 6.930 14.470 7.220 ;
      RECT 16.870 7.020 17.160 7.310 ;
      RECT 16.885 7.310 17.145 7.725 ;
      RECT 32.920 7.020 33.210 7.310 ;
      RECT 32.935 7.310 33.195 7.725 ;
      RECT 33.350 3.270 33.610 7.725 ;
      RECT -0.460 0.380 -0.140 1.215 ;
      RECT -0.460 1.215 5.570 1.505 ;
      RECT -0.460 1.505 -0.140 7.790 ;
      RECT -0.460 7.790 12.705 8.080 ;
      RECT 6.170 6.930 10.020 7.220 ;
      RECT 9.730 7.220 10.020 7.360 ;
      RECT 9.730 7.360 15.380 7.650 ;
      RECT 15.090 7.650 15.380 7.835 ;
      RECT 15.075 7.835 15.395 8.095 ;
      RECT 19.545 7.020 19.835 7.310 ;
      RECT 19.560 7.310 19.820 8.125 ;
      RECT 22.220 7.020 22.510 7.310 ;
      RECT 22.235 7.310 22.495 8.125 ;
      RECT 27.570 7.020 27.860 7.310 ;
      RECT 27.585 7.310 27.845 8.125 ;
      RECT 30.245 7.020 30.535 7.310 ;
      RECT 30.260 7.310 30.520 8.125 ;
      RECT 24.895 7.020 25.185 7.310 ;
      RECT 24.910 7.310 25.170 8.525 ;
      RECT 6.170 8.665 10.020 8.955 ;
      RECT 29.315 8.665 35.335 8.955 ;
      RECT 29.315 8.955 29.605 9.170 ;
      RECT 12.415 8.865 12.675 8.880 ;
      RECT 12.400 8.880 12.690 9.170 ;
      RECT 12.415 9.170 12.675 9.185 ;
      RECT 36.410 8.865 36.670 8.880 ;
      RECT 36.395 8.880 36.685 9.170 ;
      RECT 36.410 9.170 36.670 9.185 ;
      RECT 38.580 8.865 38.840 8.880 ;
      RECT 38.565 8.880 38.855 9.170 ;
      RECT 38.580 9.170 38.840 9.185 ;
      RECT 35.475 8.665 35.795 9.095 ;
      RECT 33.320 9.095 35.795 9.385 ;
      RECT -1.460 8.220 14.935 8.235 ;
      RECT -1.460 8.235 14.950 8.495 ;
      RECT -1.460 8.495 14.935 8.510 ;
      RECT -1.460 8.510 -1.140 8.665 ;
      RECT -1.460 8.665 6.030 8.955 ;
      RECT 5.280 8.955 5.570 9.170 ;
      RECT -1.460 8.955 -1.140 9.925 ;
      RECT 38.105 9.635 38.425 9.925 ;
      RECT 40.275 9.635 40.595 9.925 ;
      RECT 10.160 9.715 10.480 10.005 ;
      RECT 7.965 10.985 8.225 11.000 ;
      RECT 7.950 11.000 8.240 11.290 ;
      RECT 7.965 11.290 8.225 11.305 ;
      RECT 32.025 11.575 32.345 11.865 ;
      RECT 33.780 14.585 34.040 14.600 ;
      RECT 33.765 14.600 34.055 14.890 ;
      RECT 33.780 14.890 34.040 14.905 ;
    LAYER met2 ;
      RECT 35.965 0.365 36.225 1.310 ;
      RECT 35.955 1.310 36.235 1.680 ;
      RECT 14.630 3.300 33.640 3.560 ;
      RECT 14.630 7.435 33.640 7.695 ;
      RECT 5.740 6.915 6.000 7.805 ;
      RECT 5.710 7.805 6.030 8.065 ;
      RECT 10.190 6.915 10.450 7.805 ;
      RECT 10.160 7.805 10.480 8.065 ;
      RECT 14.630 7.835 33.640 8.095 ;
      RECT 14.630 8.235 33.640 8.495 ;
      RECT 12.385 7.805 12.705 8.065 ;
      RECT 12.415 8.065 12.675 8.295 ;
      RECT 12.405 8.295 12.685 8.665 ;
      RECT 12.415 8.665 12.675 9.185 ;
      RECT 36.400 8.295 36.680 8.665 ;
      RECT 36.410 8.665 36.670 9.185 ;
      RECT 38.580 0.580 38.840 9.650 ;
      RECT 38.105 9.650 38.840 9.910 ;
      RECT 40.305 1.335 40.565 10.130 ;
      RECT 40.295 10.130 40.575 10.500 ;
      RECT 32.055 9.110 33.640 9.370 ;
      RECT 32.055 9.370 32.315 11.880 ;
    LAYER met3 ;
      RECT 33.665 1.250 34.155 1.330 ;
      RECT 35.850 1.250 36.340 1.330 ;
      RECT 33.665 1.330 36.340 1.660 ;
      RECT 33.665 1.660 34.155 1.740 ;
      RECT 35.850 1.660 36.340 1.740 ;
      RECT 12.300 8.235 12.790 8.315 ;
      RECT 36.295 8.235 36.785 8.315 ;
      RECT 12.300 8.315 36.785 8.645 ;
      RECT 12.300 8.645 12.790 8.725 ;
      RECT 36.295 8.645 36.785 8.725 ;
      RECT 7.850 10.070 8.340 10.150 ;
      RECT 40.190 10.070 40.680 10.150 ;
      RECT 7.850 10.150 40.680 10.480 ;
      RECT 7.850 10.480 8.340 10.560 ;
      RECT 40.190 10.480 40.680 10.560 ;
  END
END bias_block

END LIBRARY
