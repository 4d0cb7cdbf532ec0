VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO adc_clock
  CLASS BLOCK ;
  FOREIGN adc_clock 0 0 ;
  ORIGIN 8.970 12.950 ;
  SIZE 33.655 BY 40.100 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -7.240 -11.575 23.310 -11.285 ;
        RECT 1.670 5.590 1.960 11.000 ;
        RECT 4.660 5.590 4.950 11.000 ;
        RECT 7.650 5.590 7.940 11.000 ;
        RECT 10.640 5.590 10.930 11.000 ;
        RECT 13.630 5.590 13.920 11.000 ;
        RECT 16.620 5.590 16.910 11.000 ;
        RECT 19.610 5.590 19.900 11.000 ;
        RECT -7.240 -11.285 -6.950 11.430 ;
        RECT 0.000 11.000 1.960 11.430 ;
        RECT 2.990 11.000 4.950 11.430 ;
        RECT 5.980 11.000 7.940 11.430 ;
        RECT 8.970 11.000 10.930 11.430 ;
        RECT 11.960 11.000 13.920 11.430 ;
        RECT 14.950 11.000 16.910 11.430 ;
        RECT 17.940 11.000 19.900 11.430 ;
        RECT -7.240 11.430 20.400 11.910 ;
        RECT 0.780 11.910 1.930 12.340 ;
        RECT 2.960 11.910 4.920 12.340 ;
        RECT 5.950 11.910 7.910 12.340 ;
        RECT 8.940 11.910 10.900 12.340 ;
        RECT 11.930 11.910 13.890 12.340 ;
        RECT 14.920 11.910 16.880 12.340 ;
        RECT 17.910 11.910 19.870 12.340 ;
        RECT 2.960 12.340 3.250 17.750 ;
        RECT 5.950 12.340 6.240 17.750 ;
        RECT 8.940 12.340 9.230 17.750 ;
        RECT 11.930 12.340 12.220 17.750 ;
        RECT 14.920 12.340 15.210 17.750 ;
        RECT 17.910 12.340 18.200 17.750 ;
        RECT -7.240 11.910 -6.950 25.485 ;
        RECT 23.020 -11.285 23.310 25.485 ;
        RECT -7.240 25.485 23.310 25.775 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -4.395 -3.050 -4.105 -0.860 ;
        RECT 0.725 -1.890 1.015 -0.860 ;
        RECT 2.395 -1.890 2.685 -0.860 ;
        RECT 8.395 -2.710 8.685 -0.860 ;
        RECT -4.950 -0.860 11.315 -0.380 ;
        RECT -0.530 -0.380 11.315 -0.240 ;
        RECT -0.530 -0.240 21.020 0.240 ;
        RECT 0.000 0.240 1.960 0.670 ;
        RECT 2.990 0.240 4.950 0.670 ;
        RECT 5.980 0.240 7.940 0.670 ;
        RECT 8.970 0.240 10.930 0.670 ;
        RECT 11.960 0.240 13.920 0.670 ;
        RECT 14.950 0.240 16.910 0.670 ;
        RECT 17.940 0.240 19.900 0.670 ;
        RECT 1.670 0.670 1.960 3.420 ;
        RECT 4.660 0.670 4.950 3.420 ;
        RECT 7.650 0.670 7.940 3.420 ;
        RECT 10.640 0.670 10.930 3.420 ;
        RECT 13.630 0.670 13.920 3.420 ;
        RECT 16.620 0.670 16.910 3.420 ;
        RECT 19.610 0.670 19.900 3.420 ;
        RECT 2.960 19.920 3.250 22.670 ;
        RECT 5.950 19.920 6.240 22.670 ;
        RECT 8.940 19.920 9.230 22.670 ;
        RECT 11.930 19.920 12.220 22.670 ;
        RECT 14.920 19.920 15.210 22.670 ;
        RECT 17.910 19.920 18.200 22.670 ;
        RECT 0.780 22.670 1.930 23.100 ;
        RECT 2.960 22.670 4.920 23.100 ;
        RECT 5.950 22.670 7.910 23.100 ;
        RECT 8.940 22.670 10.900 23.100 ;
        RECT 11.930 22.670 13.890 23.100 ;
        RECT 14.920 22.670 16.880 23.100 ;
        RECT 17.910 22.670 19.870 23.100 ;
        RECT 20.540 0.240 21.020 23.100 ;
        RECT -0.530 23.100 21.020 23.580 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -8.430 -12.765 24.500 -12.475 ;
        RECT -8.430 -12.475 -8.140 6.860 ;
        RECT -8.970 6.860 -8.140 7.340 ;
        RECT -8.430 7.340 -8.140 26.675 ;
        RECT 24.210 -12.475 24.500 26.675 ;
        RECT -8.430 26.675 24.500 26.965 ;
    END
  END VSUB
  PIN VCTRL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.525 -9.415 10.785 -4.135 ;
    END
  END VCTRL
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.460 14.065 1.500 14.355 ;
        RECT -0.460 14.355 -0.140 21.495 ;
        RECT -0.460 21.495 1.500 21.785 ;
    END
  END OUT
  OBS
    LAYER li1 ;
      RECT -4.770 -9.175 11.135 -9.005 ;
      RECT -4.815 -0.705 11.180 -0.535 ;
      RECT 5.585 -0.085 8.305 0.085 ;
      RECT 0.840 6.725 1.010 10.735 ;
      RECT 3.830 6.725 4.000 10.735 ;
      RECT 6.820 6.725 6.990 10.735 ;
      RECT 9.810 6.725 9.980 10.735 ;
      RECT 12.800 6.725 12.970 10.735 ;
      RECT 15.790 6.725 15.960 10.735 ;
      RECT 18.780 6.725 18.950 10.735 ;
      RECT 0.060 7.005 0.230 11.230 ;
      RECT 1.620 7.005 1.790 11.230 ;
      RECT 3.050 7.005 3.220 11.230 ;
      RECT 4.610 7.005 4.780 11.230 ;
      RECT 6.040 7.005 6.210 11.230 ;
      RECT 7.600 7.005 7.770 11.230 ;
      RECT 9.030 7.005 9.200 11.230 ;
      RECT 10.590 7.005 10.760 11.230 ;
      RECT 12.020 7.005 12.190 11.230 ;
      RECT 13.580 7.005 13.750 11.230 ;
      RECT 15.010 7.005 15.180 11.230 ;
      RECT 16.570 7.005 16.740 11.230 ;
      RECT 18.000 7.005 18.170 11.230 ;
      RECT 19.560 7.005 19.730 11.230 ;
      RECT 5.630 11.585 8.260 11.755 ;
      RECT 5.585 23.255 8.305 23.425 ;
      RECT -7.260 -11.595 23.330 -11.265 ;
      RECT -7.260 -11.265 -6.930 25.465 ;
      RECT 23.000 -11.265 23.330 25.465 ;
      RECT -7.260 25.465 23.330 25.795 ;
      RECT -8.450 -12.785 24.520 -12.455 ;
      RECT -8.450 -12.455 -8.120 26.655 ;
      RECT 24.190 -12.455 24.520 26.655 ;
      RECT -8.450 26.655 24.520 26.985 ;
      RECT 8.585 10.980 8.755 11.310 ;
      RECT 8.620 11.585 11.250 11.755 ;
      RECT 11.610 11.585 14.240 11.755 ;
      RECT 14.600 11.585 17.230 11.755 ;
      RECT 17.590 11.585 20.220 11.755 ;
      RECT 8.125 12.030 8.295 12.360 ;
      RECT 11.115 12.030 11.285 12.360 ;
      RECT 14.105 12.030 14.275 12.360 ;
      RECT 17.095 12.030 17.265 12.360 ;
      RECT 20.085 12.030 20.255 12.360 ;
      RECT 9.110 12.110 9.280 16.335 ;
      RECT 10.670 12.110 10.840 16.335 ;
      RECT 12.100 12.110 12.270 16.335 ;
      RECT 13.660 12.110 13.830 16.335 ;
      RECT 15.090 12.110 15.260 16.335 ;
      RECT 16.650 12.110 16.820 16.335 ;
      RECT 18.080 12.110 18.250 16.335 ;
      RECT 19.640 12.110 19.810 16.335 ;
      RECT 9.890 12.605 10.060 16.615 ;
      RECT 12.880 12.605 13.050 16.615 ;
      RECT 15.870 12.605 16.040 16.615 ;
      RECT 18.860 12.605 19.030 16.615 ;
      RECT 8.125 16.780 8.295 17.110 ;
      RECT 11.115 16.780 11.285 17.110 ;
      RECT 14.105 16.780 14.275 17.110 ;
      RECT 17.095 16.780 17.265 17.110 ;
      RECT 20.085 16.780 20.255 17.110 ;
      RECT 9.445 17.440 9.615 17.770 ;
      RECT 12.435 17.440 12.605 17.770 ;
      RECT 15.425 17.440 15.595 17.770 ;
      RECT 18.415 17.440 18.585 17.770 ;
      RECT 9.000 17.520 9.170 18.635 ;
      RECT 11.990 17.520 12.160 18.635 ;
      RECT 14.980 17.520 15.150 18.635 ;
      RECT 17.970 17.520 18.140 18.635 ;
      RECT 10.670 16.860 10.840 18.645 ;
      RECT 13.660 16.860 13.830 18.645 ;
      RECT 16.650 16.860 16.820 18.645 ;
      RECT 19.640 16.860 19.810 18.645 ;
      RECT 8.570 17.965 8.740 18.865 ;
      RECT 10.240 17.295 10.410 18.865 ;
      RECT 11.560 17.965 11.730 18.865 ;
      RECT 13.230 17.295 13.400 18.865 ;
      RECT 14.550 17.965 14.720 18.865 ;
      RECT 16.220 17.295 16.390 18.865 ;
      RECT 17.540 17.965 17.710 18.865 ;
      RECT 19.210 17.295 19.380 18.865 ;
      RECT 10.240 19.095 10.410 19.680 ;
      RECT 13.230 19.095 13.400 19.680 ;
      RECT 16.220 19.095 16.390 19.680 ;
      RECT 19.210 19.095 19.380 19.680 ;
      RECT 8.570 19.225 8.740 19.745 ;
      RECT 11.560 19.225 11.730 19.745 ;
      RECT 14.550 19.225 14.720 19.745 ;
      RECT 17.540 19.225 17.710 19.745 ;
      RECT 9.000 19.415 9.170 20.150 ;
      RECT 10.670 19.350 10.840 20.150 ;
      RECT 11.990 19.415 12.160 20.150 ;
      RECT 13.660 19.350 13.830 20.150 ;
      RECT 14.980 19.415 15.150 20.150 ;
      RECT 16.650 19.350 16.820 20.150 ;
      RECT 17.970 19.415 18.140 20.150 ;
      RECT 19.640 19.350 19.810 20.150 ;
      RECT 8.125 19.900 8.295 20.230 ;
      RECT 9.445 19.900 9.615 20.230 ;
      RECT 11.115 19.900 11.285 20.230 ;
      RECT 12.435 19.900 12.605 20.230 ;
      RECT 14.105 19.900 14.275 20.230 ;
      RECT 15.425 19.900 15.595 20.230 ;
      RECT 17.095 19.900 17.265 20.230 ;
      RECT 18.415 19.900 18.585 20.230 ;
      RECT 20.085 19.900 20.255 20.230 ;
      RECT 9.890 20.395 10.060 22.555 ;
      RECT 12.880 20.395 13.050 22.555 ;
      RECT 15.870 20.395 16.040 22.555 ;
      RECT 18.860 20.395 19.030 22.555 ;
      RECT 9.110 20.525 9.280 22.900 ;
      RECT 10.670 20.525 10.840 22.900 ;
      RECT 12.100 20.525 12.270 22.900 ;
      RECT 13.660 20.525 13.830 22.900 ;
      RECT 15.090 20.525 15.260 22.900 ;
      RECT 16.650 20.525 16.820 22.900 ;
      RECT 18.080 20.525 18.250 22.900 ;
      RECT 19.640 20.525 19.810 22.900 ;
      RECT 8.125 22.650 8.295 22.980 ;
      RECT 11.115 22.650 11.285 22.980 ;
      RECT 14.105 22.650 14.275 22.980 ;
      RECT 17.095 22.650 17.265 22.980 ;
      RECT 20.085 22.650 20.255 22.980 ;
      RECT 11.575 10.980 11.745 11.310 ;
      RECT 8.575 23.255 11.295 23.425 ;
      RECT 11.565 23.255 14.285 23.425 ;
      RECT 14.555 23.255 17.275 23.425 ;
      RECT 17.545 23.255 20.265 23.425 ;
      RECT 14.565 10.980 14.735 11.310 ;
      RECT 17.555 10.980 17.725 11.310 ;
      RECT 5.135 16.780 5.305 17.110 ;
      RECT 2.590 17.965 2.760 18.865 ;
      RECT 3.465 19.900 3.635 20.230 ;
      RECT 5.135 19.900 5.305 20.230 ;
      RECT 6.455 19.900 6.625 20.230 ;
      RECT 4.260 17.295 4.430 18.865 ;
      RECT 5.580 17.965 5.750 18.865 ;
      RECT 7.250 17.295 7.420 18.865 ;
      RECT 6.120 12.110 6.290 16.335 ;
      RECT 7.680 12.110 7.850 16.335 ;
      RECT 2.145 12.030 2.315 12.360 ;
      RECT 5.135 12.030 5.305 12.360 ;
      RECT 2.605 10.980 2.775 11.310 ;
      RECT 3.465 17.440 3.635 17.770 ;
      RECT 1.270 21.555 1.440 22.455 ;
      RECT 3.910 20.395 4.080 22.555 ;
      RECT 6.900 20.395 7.070 22.555 ;
      RECT 6.455 17.440 6.625 17.770 ;
      RECT 5.595 10.980 5.765 11.310 ;
      RECT 4.260 19.095 4.430 19.680 ;
      RECT 7.250 19.095 7.420 19.680 ;
      RECT 0.840 21.785 1.010 22.900 ;
      RECT 1.700 21.785 1.870 22.900 ;
      RECT 3.130 20.525 3.300 22.900 ;
      RECT 4.690 20.525 4.860 22.900 ;
      RECT 6.120 20.525 6.290 22.900 ;
      RECT 7.680 20.525 7.850 22.900 ;
      RECT -0.385 10.980 -0.215 11.310 ;
      RECT -0.350 11.585 2.280 11.755 ;
      RECT 2.640 11.585 5.270 11.755 ;
      RECT 3.020 17.520 3.190 18.635 ;
      RECT 2.590 19.225 2.760 19.745 ;
      RECT 5.580 19.225 5.750 19.745 ;
      RECT 6.010 17.520 6.180 18.635 ;
      RECT 0.840 12.110 1.010 14.155 ;
      RECT 2.145 22.650 2.315 22.980 ;
      RECT 5.135 22.650 5.305 22.980 ;
      RECT 3.910 12.605 4.080 16.615 ;
      RECT 6.900 12.605 7.070 16.615 ;
      RECT 3.020 19.415 3.190 20.150 ;
      RECT 4.690 19.350 4.860 20.150 ;
      RECT 6.010 19.415 6.180 20.150 ;
      RECT -0.395 23.255 2.325 23.425 ;
      RECT 2.595 23.255 5.315 23.425 ;
      RECT 7.680 19.350 7.850 20.150 ;
      RECT 1.700 12.110 1.870 14.155 ;
      RECT 4.690 16.860 4.860 18.645 ;
      RECT 7.680 16.860 7.850 18.645 ;
      RECT 1.270 12.465 1.440 14.295 ;
      RECT 3.130 12.110 3.300 16.335 ;
      RECT 4.690 12.110 4.860 16.335 ;
      RECT -0.105 -8.305 0.065 -5.930 ;
      RECT 0.785 -8.305 0.955 -5.930 ;
      RECT 2.345 -8.305 2.515 -5.930 ;
      RECT -2.110 -6.180 -1.940 -5.850 ;
      RECT 0.340 -6.180 0.510 -5.850 ;
      RECT -2.110 -4.460 -1.940 -4.130 ;
      RECT -2.555 -4.165 -2.385 -3.265 ;
      RECT 7.175 -4.165 7.345 -2.925 ;
      RECT -4.335 -3.935 -4.165 -2.820 ;
      RECT -4.780 -3.070 -4.610 -2.740 ;
      RECT -1.665 -4.380 -1.495 -2.005 ;
      RECT 0.005 -4.165 0.175 -2.005 ;
      RECT 1.675 -4.165 1.845 -2.005 ;
      RECT -0.885 -4.035 -0.715 -1.875 ;
      RECT 0.785 -4.035 0.955 -1.660 ;
      RECT 2.455 -4.035 2.625 -1.660 ;
      RECT 1.230 -1.910 1.400 -1.580 ;
      RECT 2.900 -1.910 3.070 -1.580 ;
      RECT -4.280 -8.730 -4.110 -8.400 ;
      RECT -0.395 -0.085 2.325 0.085 ;
      RECT 2.595 -0.085 5.315 0.085 ;
      RECT 5.240 -8.730 5.410 -8.400 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 2.605 0.360 2.775 0.690 ;
      RECT 5.595 0.360 5.765 0.690 ;
      RECT 0.060 0.440 0.230 2.815 ;
      RECT 1.620 0.440 1.790 2.815 ;
      RECT 3.050 0.440 3.220 2.815 ;
      RECT 4.610 0.440 4.780 2.815 ;
      RECT 6.040 0.440 6.210 2.815 ;
      RECT 7.600 0.440 7.770 2.815 ;
      RECT 0.840 0.785 1.010 2.945 ;
      RECT 3.830 0.785 4.000 2.945 ;
      RECT 6.820 0.785 6.990 2.945 ;
      RECT -0.385 3.110 -0.215 3.440 ;
      RECT 1.285 3.110 1.455 3.440 ;
      RECT 2.605 3.110 2.775 3.440 ;
      RECT 4.275 3.110 4.445 3.440 ;
      RECT 5.595 3.110 5.765 3.440 ;
      RECT 7.265 3.110 7.435 3.440 ;
      RECT 1.730 3.190 1.900 3.925 ;
      RECT 4.720 3.190 4.890 3.925 ;
      RECT 7.710 3.190 7.880 3.925 ;
      RECT 0.060 3.190 0.230 3.990 ;
      RECT 3.050 3.190 3.220 3.990 ;
      RECT 6.040 3.190 6.210 3.990 ;
      RECT 2.160 3.595 2.330 4.115 ;
      RECT 5.150 3.595 5.320 4.115 ;
      RECT 0.490 3.660 0.660 4.245 ;
      RECT 3.480 3.660 3.650 4.245 ;
      RECT 6.470 3.660 6.640 4.245 ;
      RECT 2.160 4.475 2.330 5.375 ;
      RECT 5.150 4.475 5.320 5.375 ;
      RECT 1.730 4.705 1.900 5.820 ;
      RECT 4.720 4.705 4.890 5.820 ;
      RECT 7.710 4.705 7.880 5.820 ;
      RECT 1.285 5.570 1.455 5.900 ;
      RECT 4.275 5.570 4.445 5.900 ;
      RECT 7.265 5.570 7.435 5.900 ;
      RECT 0.490 4.475 0.660 6.045 ;
      RECT 3.480 4.475 3.650 6.045 ;
      RECT 6.470 4.475 6.640 6.045 ;
      RECT 0.060 4.695 0.230 6.480 ;
      RECT 3.050 4.695 3.220 6.480 ;
      RECT 6.040 4.695 6.210 6.480 ;
      RECT -0.385 6.230 -0.215 6.560 ;
      RECT 2.605 6.230 2.775 6.560 ;
      RECT 5.595 6.230 5.765 6.560 ;
      RECT 7.690 -8.730 7.860 -8.400 ;
      RECT -3.835 -8.650 -3.665 -7.285 ;
      RECT -2.555 -8.295 -2.385 -7.145 ;
      RECT -0.885 -8.435 -0.715 -6.275 ;
      RECT 1.565 -8.435 1.735 -6.275 ;
      RECT 3.235 -8.650 3.405 -6.275 ;
      RECT 4.795 -8.650 4.965 -6.275 ;
      RECT 5.685 -8.650 5.855 -6.275 ;
      RECT 7.245 -8.650 7.415 -6.275 ;
      RECT 4.015 -8.305 4.185 -6.145 ;
      RECT 6.465 -8.305 6.635 -6.145 ;
      RECT -1.665 -8.305 -1.495 -5.930 ;
      RECT 16.680 3.190 16.850 3.925 ;
      RECT 19.670 3.190 19.840 3.925 ;
      RECT 9.345 -3.975 9.515 -1.075 ;
      RECT 8.915 -8.305 9.085 -6.145 ;
      RECT 9.695 -8.650 9.865 -6.275 ;
      RECT 9.030 3.190 9.200 3.990 ;
      RECT 12.020 3.190 12.190 3.990 ;
      RECT 15.010 3.190 15.180 3.990 ;
      RECT 18.000 3.190 18.170 3.990 ;
      RECT 10.140 -8.730 10.310 -8.400 ;
      RECT 8.135 -8.650 8.305 -6.275 ;
      RECT 8.140 3.595 8.310 4.115 ;
      RECT 11.130 3.595 11.300 4.115 ;
      RECT 14.120 3.595 14.290 4.115 ;
      RECT 17.110 3.595 17.280 4.115 ;
      RECT 20.100 3.595 20.270 4.115 ;
      RECT 9.030 0.440 9.200 2.815 ;
      RECT 10.590 0.440 10.760 2.815 ;
      RECT 12.020 0.440 12.190 2.815 ;
      RECT 9.460 3.660 9.630 4.245 ;
      RECT 12.450 3.660 12.620 4.245 ;
      RECT 15.440 3.660 15.610 4.245 ;
      RECT 18.430 3.660 18.600 4.245 ;
      RECT 13.580 0.440 13.750 2.815 ;
      RECT 15.010 0.440 15.180 2.815 ;
      RECT 8.140 4.475 8.310 5.375 ;
      RECT 11.130 4.475 11.300 5.375 ;
      RECT 14.120 4.475 14.290 5.375 ;
      RECT 17.110 4.475 17.280 5.375 ;
      RECT 20.100 4.475 20.270 5.375 ;
      RECT 16.570 0.440 16.740 2.815 ;
      RECT 18.000 0.440 18.170 2.815 ;
      RECT 19.560 0.440 19.730 2.815 ;
      RECT 10.700 4.705 10.870 5.820 ;
      RECT 13.690 4.705 13.860 5.820 ;
      RECT 16.680 4.705 16.850 5.820 ;
      RECT 19.670 4.705 19.840 5.820 ;
      RECT 8.575 -0.085 11.295 0.085 ;
      RECT 11.565 -0.085 14.285 0.085 ;
      RECT 14.555 -0.085 17.275 0.085 ;
      RECT 10.255 5.570 10.425 5.900 ;
      RECT 13.245 5.570 13.415 5.900 ;
      RECT 16.235 5.570 16.405 5.900 ;
      RECT 19.225 5.570 19.395 5.900 ;
      RECT 9.810 0.785 9.980 2.945 ;
      RECT 12.800 0.785 12.970 2.945 ;
      RECT 15.790 0.785 15.960 2.945 ;
      RECT 9.460 4.475 9.630 6.045 ;
      RECT 12.450 4.475 12.620 6.045 ;
      RECT 15.440 4.475 15.610 6.045 ;
      RECT 18.430 4.475 18.600 6.045 ;
      RECT 18.780 0.785 18.950 2.945 ;
      RECT 17.545 -0.085 20.265 0.085 ;
      RECT 8.455 -3.935 8.625 -2.480 ;
      RECT 9.030 4.695 9.200 6.480 ;
      RECT 12.020 4.695 12.190 6.480 ;
      RECT 15.010 4.695 15.180 6.480 ;
      RECT 18.000 4.695 18.170 6.480 ;
      RECT 8.900 -2.730 9.070 -2.400 ;
      RECT 10.570 -4.460 10.740 -4.130 ;
      RECT 8.585 0.360 8.755 0.690 ;
      RECT 8.585 6.230 8.755 6.560 ;
      RECT 11.575 6.230 11.745 6.560 ;
      RECT 14.565 6.230 14.735 6.560 ;
      RECT 17.555 6.230 17.725 6.560 ;
      RECT 11.575 0.360 11.745 0.690 ;
      RECT 8.585 3.110 8.755 3.440 ;
      RECT 10.255 3.110 10.425 3.440 ;
      RECT 11.575 3.110 11.745 3.440 ;
      RECT 13.245 3.110 13.415 3.440 ;
      RECT 14.565 3.110 14.735 3.440 ;
      RECT 16.235 3.110 16.405 3.440 ;
      RECT 17.555 3.110 17.725 3.440 ;
      RECT 19.225 3.110 19.395 3.440 ;
      RECT 14.565 0.360 14.735 0.690 ;
      RECT 17.555 0.360 17.725 0.690 ;
      RECT 10.125 -4.380 10.295 -1.265 ;
      RECT 10.700 3.190 10.870 3.925 ;
      RECT 13.690 3.190 13.860 3.925 ;
    LAYER met1 ;
      RECT 7.615 -8.710 7.935 -8.420 ;
      RECT 7.115 -4.440 10.355 -4.150 ;
      RECT -4.855 -4.870 9.145 -4.580 ;
      RECT -4.950 -9.330 11.315 -8.850 ;
      RECT 0.000 6.250 1.070 6.955 ;
      RECT 2.990 6.250 4.060 6.955 ;
      RECT 5.980 6.250 7.050 6.955 ;
      RECT 8.970 6.250 10.040 6.955 ;
      RECT 11.960 6.250 13.030 6.955 ;
      RECT 14.950 6.250 16.020 6.955 ;
      RECT 17.940 6.250 19.010 6.955 ;
      RECT 6.840 16.385 7.910 17.090 ;
      RECT 6.840 19.920 7.910 20.625 ;
      RECT 14.490 11.000 14.810 11.290 ;
      RECT 17.480 11.000 17.800 11.290 ;
      RECT 8.050 12.050 8.370 12.340 ;
      RECT 11.040 12.050 11.360 12.340 ;
      RECT 14.030 12.050 14.350 12.340 ;
      RECT 17.020 12.050 17.340 12.340 ;
      RECT 20.010 12.050 20.330 12.340 ;
      RECT 8.510 11.000 8.830 11.290 ;
      RECT 9.830 16.385 10.900 17.090 ;
      RECT 12.820 16.385 13.890 17.090 ;
      RECT 15.810 16.385 16.880 17.090 ;
      RECT 18.800 16.385 19.870 17.090 ;
      RECT 8.510 18.635 8.800 19.455 ;
      RECT 11.500 18.635 11.790 19.455 ;
      RECT 14.490 18.635 14.780 19.455 ;
      RECT 17.480 18.635 17.770 19.455 ;
      RECT 8.050 16.800 8.370 20.210 ;
      RECT 9.370 17.460 9.690 18.635 ;
      RECT 9.370 18.635 10.470 19.325 ;
      RECT 9.370 19.325 9.690 20.210 ;
      RECT 11.040 16.800 11.360 20.210 ;
      RECT 12.360 17.460 12.680 18.635 ;
      RECT 12.360 18.635 13.460 19.325 ;
      RECT 12.360 19.325 12.680 20.210 ;
      RECT 14.030 16.800 14.350 20.210 ;
      RECT 15.350 17.460 15.670 18.635 ;
      RECT 15.350 18.635 16.450 19.325 ;
      RECT 15.350 19.325 15.670 20.210 ;
      RECT 17.020 16.800 17.340 20.210 ;
      RECT 18.340 17.460 18.660 18.635 ;
      RECT 18.340 18.635 19.440 19.325 ;
      RECT 18.340 19.325 18.660 20.210 ;
      RECT 20.010 16.800 20.330 20.210 ;
      RECT 11.500 11.000 11.820 11.290 ;
      RECT 9.830 19.920 10.900 20.625 ;
      RECT 12.820 19.920 13.890 20.625 ;
      RECT 15.810 19.920 16.880 20.625 ;
      RECT 18.800 19.920 19.870 20.625 ;
      RECT 8.050 22.670 8.370 22.960 ;
      RECT 11.040 22.670 11.360 22.960 ;
      RECT 14.030 22.670 14.350 22.960 ;
      RECT 17.020 22.670 17.340 22.960 ;
      RECT 20.010 22.670 20.330 22.960 ;
      RECT 3.850 16.385 4.920 17.090 ;
      RECT 5.520 18.635 5.810 19.455 ;
      RECT 5.520 11.000 5.840 11.290 ;
      RECT -0.460 11.000 -0.140 11.290 ;
      RECT 5.060 12.050 5.380 12.340 ;
      RECT 2.070 12.050 2.390 18.635 ;
      RECT 2.070 18.635 2.820 19.455 ;
      RECT 2.070 19.455 2.390 22.960 ;
      RECT 5.060 22.670 5.380 22.960 ;
      RECT 2.530 11.000 2.850 11.290 ;
      RECT 3.390 17.460 3.710 18.635 ;
      RECT 3.390 18.635 4.490 19.325 ;
      RECT 3.390 19.325 3.710 20.210 ;
      RECT 5.060 16.800 5.380 20.210 ;
      RECT 6.380 17.460 6.700 18.635 ;
      RECT 6.380 18.635 7.480 19.325 ;
      RECT 6.380 19.325 6.700 20.210 ;
      RECT 3.850 19.920 4.920 20.625 ;
      RECT 3.175 -8.850 5.025 -8.420 ;
      RECT 5.625 -8.850 7.475 -8.420 ;
      RECT -4.855 -4.580 -4.535 -4.440 ;
      RECT -4.855 -4.440 -1.865 -4.150 ;
      RECT -2.615 -4.150 -2.325 -3.935 ;
      RECT -4.855 -4.150 -4.535 -2.760 ;
      RECT 7.115 -4.150 7.405 -3.935 ;
      RECT -3.895 -8.850 -3.605 -8.420 ;
      RECT 3.955 -6.375 4.245 -6.160 ;
      RECT 0.725 -6.160 4.245 -5.870 ;
      RECT -1.725 -6.160 0.125 -5.870 ;
      RECT -0.165 -5.870 0.125 -5.730 ;
      RECT 6.405 -6.375 6.695 -5.730 ;
      RECT -0.165 -5.730 6.695 -5.440 ;
      RECT -4.355 -8.710 -4.035 -7.375 ;
      RECT -4.355 -7.375 -2.325 -7.085 ;
      RECT -4.355 -7.085 -4.035 -5.300 ;
      RECT -4.355 -5.300 1.920 -5.010 ;
      RECT -1.725 -4.440 0.235 -4.150 ;
      RECT -0.055 -4.150 0.235 -3.935 ;
      RECT 5.165 -8.710 5.485 -8.420 ;
      RECT 1.630 -4.240 1.890 -4.225 ;
      RECT 1.615 -4.225 1.905 -3.935 ;
      RECT 1.630 -3.935 1.890 -3.920 ;
      RECT -0.930 -8.510 -0.670 -8.495 ;
      RECT -0.945 -8.495 -0.655 -8.205 ;
      RECT -0.930 -8.205 -0.670 -8.190 ;
      RECT 1.520 -8.510 1.780 -8.495 ;
      RECT 1.505 -8.495 1.795 -8.205 ;
      RECT 1.520 -8.205 1.780 -8.190 ;
      RECT -0.930 -2.120 -0.670 -2.105 ;
      RECT -0.945 -2.105 -0.655 -1.815 ;
      RECT -0.930 -1.815 -0.670 -1.800 ;
      RECT 1.155 -1.890 1.475 -1.600 ;
      RECT 2.825 -1.890 3.145 -1.600 ;
      RECT -0.460 0.380 -0.140 0.670 ;
      RECT 2.530 0.380 2.850 0.670 ;
      RECT 5.520 0.380 5.840 0.670 ;
      RECT 0.000 2.715 1.070 3.420 ;
      RECT 2.990 2.715 4.060 3.420 ;
      RECT 5.980 2.715 7.050 3.420 ;
      RECT 2.100 3.885 2.390 4.705 ;
      RECT 5.090 3.885 5.380 4.705 ;
      RECT 1.210 3.130 1.530 4.015 ;
      RECT 0.430 4.015 1.530 4.705 ;
      RECT 1.210 4.705 1.530 5.880 ;
      RECT 4.200 3.130 4.520 4.015 ;
      RECT 3.420 4.015 4.520 4.705 ;
      RECT 4.200 4.705 4.520 5.880 ;
      RECT 7.190 3.130 7.510 4.015 ;
      RECT 6.410 4.015 7.510 4.705 ;
      RECT 7.190 4.705 7.510 5.880 ;
      RECT -0.460 3.130 -0.140 6.540 ;
      RECT 2.530 3.130 2.850 6.540 ;
      RECT 5.520 3.130 5.840 6.540 ;
      RECT -2.185 -6.160 -1.865 -5.870 ;
      RECT 0.265 -6.160 0.585 -5.870 ;
      RECT 8.825 -2.710 11.245 -2.420 ;
      RECT 8.855 -6.375 9.145 -4.870 ;
      RECT 8.075 -8.850 9.925 -8.420 ;
      RECT 10.955 -8.850 11.245 -2.710 ;
      RECT 17.050 3.885 17.340 4.705 ;
      RECT 20.040 3.885 20.330 4.705 ;
      RECT 14.490 0.380 14.810 0.670 ;
      RECT 17.480 0.380 17.800 0.670 ;
      RECT 10.065 -8.710 10.385 -8.420 ;
      RECT 10.180 3.130 10.500 4.015 ;
      RECT 9.400 4.015 10.500 4.705 ;
      RECT 10.180 4.705 10.500 5.880 ;
      RECT 13.170 3.130 13.490 4.015 ;
      RECT 12.390 4.015 13.490 4.705 ;
      RECT 13.170 4.705 13.490 5.880 ;
      RECT 16.160 3.130 16.480 4.015 ;
      RECT 15.380 4.015 16.480 4.705 ;
      RECT 16.160 4.705 16.480 5.880 ;
      RECT 19.150 3.130 19.470 4.015 ;
      RECT 18.370 4.015 19.470 4.705 ;
      RECT 19.150 4.705 19.470 5.880 ;
      RECT 10.495 -4.440 10.815 -4.150 ;
      RECT 9.300 -1.320 9.560 -1.305 ;
      RECT 9.285 -1.305 9.575 -1.015 ;
      RECT 9.300 -1.015 9.560 -1.000 ;
      RECT 8.970 2.715 10.040 3.420 ;
      RECT 8.510 3.130 8.830 6.540 ;
      RECT 11.500 3.130 11.820 6.540 ;
      RECT 14.490 3.130 14.810 6.540 ;
      RECT 17.480 3.130 17.800 6.540 ;
      RECT 11.960 2.715 13.030 3.420 ;
      RECT 14.950 2.715 16.020 3.420 ;
      RECT 17.940 2.715 19.010 3.420 ;
      RECT 8.510 0.380 8.830 0.670 ;
      RECT 11.500 0.380 11.820 0.670 ;
      RECT 8.080 3.885 8.370 4.705 ;
      RECT 11.070 3.885 11.360 4.705 ;
      RECT 14.060 3.885 14.350 4.705 ;
    LAYER met2 ;
      RECT 5.860 -9.230 6.230 -8.950 ;
      RECT -2.155 -6.175 -1.895 -5.285 ;
      RECT -2.185 -5.285 -1.865 -5.025 ;
      RECT 0.295 -6.175 0.555 -5.285 ;
      RECT 0.265 -5.285 0.585 -5.025 ;
      RECT 1.600 -5.285 1.920 -5.025 ;
      RECT 1.630 -5.025 1.890 -3.920 ;
      RECT 1.520 -8.695 10.385 -8.435 ;
      RECT 1.520 -8.435 1.780 -8.190 ;
      RECT 9.300 -8.435 9.560 -0.735 ;
      RECT 9.290 -0.735 9.570 -0.365 ;
      RECT 9.300 -0.365 9.560 -0.350 ;
      RECT 1.210 4.230 2.850 4.490 ;
      RECT 4.200 4.230 5.840 4.490 ;
      RECT 7.190 4.230 8.830 4.490 ;
      RECT 10.180 4.230 11.820 4.490 ;
      RECT 13.170 4.230 14.810 4.490 ;
      RECT 16.160 4.230 17.800 4.490 ;
      RECT -0.485 4.220 -0.115 4.500 ;
      RECT 19.125 4.220 19.495 4.500 ;
      RECT 5.860 11.530 6.230 11.810 ;
      RECT -0.530 11.015 20.800 11.030 ;
      RECT -0.530 11.030 20.810 11.275 ;
      RECT 20.530 11.275 20.810 11.400 ;
      RECT 20.540 11.400 20.800 12.065 ;
      RECT 2.460 12.065 20.800 12.325 ;
      RECT 5.060 18.850 6.700 19.110 ;
      RECT 8.050 18.850 9.690 19.110 ;
      RECT 11.040 18.850 12.680 19.110 ;
      RECT 14.030 18.850 15.670 19.110 ;
      RECT 17.020 18.850 18.660 19.110 ;
      RECT 3.365 18.840 3.735 19.120 ;
      RECT 19.985 18.840 20.355 19.120 ;
      RECT -0.930 -8.510 -0.670 -1.875 ;
      RECT -0.930 -1.875 3.145 -1.615 ;
      RECT -0.930 -1.615 -0.670 0.395 ;
      RECT -0.930 0.395 20.400 0.655 ;
      RECT -0.930 0.655 -0.670 22.685 ;
      RECT -0.930 22.685 20.400 22.945 ;
    LAYER met3 ;
      RECT 9.185 -0.795 9.675 -0.700 ;
      RECT 9.185 -0.700 20.820 -0.400 ;
      RECT 9.185 -0.400 9.675 -0.305 ;
      RECT 20.520 -0.400 20.820 10.970 ;
      RECT 20.425 10.970 20.915 11.460 ;
      RECT 5.800 -9.335 6.290 -9.090 ;
      RECT 5.745 -9.090 6.345 11.670 ;
      RECT 5.800 11.670 6.290 11.915 ;
      RECT -0.545 4.115 -0.055 4.210 ;
      RECT -0.545 4.210 3.700 4.510 ;
      RECT -0.545 4.510 -0.055 4.605 ;
      RECT 3.400 4.510 3.700 18.735 ;
      RECT 3.305 18.735 3.795 19.225 ;
      RECT 19.065 4.115 19.555 4.605 ;
      RECT 19.160 4.605 19.460 18.830 ;
      RECT 19.925 18.735 20.415 18.830 ;
      RECT 19.160 18.830 20.415 19.130 ;
      RECT 19.925 19.130 20.415 19.225 ;
  END
END adc_clock

END LIBRARY
