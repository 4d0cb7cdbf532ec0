VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO adc_clock
  CLASS BLOCK ;
  FOREIGN adc_clock 0 0 ;
  ORIGIN 14.730 15.575 ;
  SIZE 59.495 BY 42.820 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -13.000 -14.200 43.390 -13.910 ;
        RECT -13.000 -13.910 -12.710 11.430 ;
        RECT -3.925 6.665 -2.395 11.430 ;
        RECT 0.000 11.000 0.290 11.430 ;
        RECT 1.675 11.000 1.965 11.430 ;
        RECT 3.810 5.590 4.100 11.430 ;
        RECT 5.140 11.000 5.430 11.430 ;
        RECT 6.815 11.000 7.105 11.430 ;
        RECT 8.950 5.590 9.240 11.430 ;
        RECT 10.280 11.000 10.570 11.430 ;
        RECT 11.955 11.000 12.245 11.430 ;
        RECT 14.090 5.590 14.380 11.430 ;
        RECT 15.420 11.000 15.710 11.430 ;
        RECT 17.095 11.000 17.385 11.430 ;
        RECT 19.230 5.590 19.520 11.430 ;
        RECT 20.560 11.000 20.850 11.430 ;
        RECT 22.235 11.000 22.525 11.430 ;
        RECT 24.370 5.590 24.660 11.430 ;
        RECT 25.700 11.000 25.990 11.430 ;
        RECT 27.375 11.000 27.665 11.430 ;
        RECT 29.510 5.590 29.800 11.430 ;
        RECT 30.840 11.000 31.130 11.430 ;
        RECT 32.515 11.000 32.805 11.430 ;
        RECT 34.650 5.590 34.940 11.430 ;
        RECT 35.520 6.665 37.050 11.430 ;
        RECT -13.000 11.430 40.585 11.910 ;
        RECT -7.360 11.910 -6.210 12.340 ;
        RECT 1.325 11.910 1.615 12.340 ;
        RECT 3.000 11.910 3.290 12.340 ;
        RECT 6.465 11.910 6.755 12.340 ;
        RECT 8.140 11.910 8.430 12.340 ;
        RECT 11.605 11.910 11.895 12.340 ;
        RECT 13.280 11.910 13.570 12.340 ;
        RECT 16.745 11.910 17.035 12.340 ;
        RECT 18.420 11.910 18.710 12.340 ;
        RECT 21.885 11.910 22.175 12.340 ;
        RECT 23.560 11.910 23.850 12.340 ;
        RECT 27.025 11.910 27.315 12.340 ;
        RECT 28.700 11.910 28.990 12.340 ;
        RECT 32.165 11.910 32.455 12.340 ;
        RECT 33.840 11.910 34.130 12.340 ;
        RECT -2.600 11.910 -1.070 16.675 ;
        RECT 36.845 11.910 38.375 16.675 ;
        RECT -0.030 11.910 0.260 17.750 ;
        RECT 5.110 11.910 5.400 17.750 ;
        RECT 10.250 11.910 10.540 17.750 ;
        RECT 20.530 11.910 20.820 17.750 ;
        RECT 25.670 11.910 25.960 17.750 ;
        RECT 30.810 11.910 31.100 17.750 ;
        RECT -13.000 11.910 -12.710 25.580 ;
        RECT 43.100 -13.910 43.390 25.580 ;
        RECT -13.000 25.580 43.390 25.870 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -9.540 -3.050 -9.250 -0.860 ;
        RECT -4.420 -1.890 -4.130 -0.860 ;
        RECT 2.145 -2.710 4.995 -0.860 ;
        RECT -10.095 -0.860 8.405 -0.380 ;
        RECT -5.675 -0.380 8.405 -0.240 ;
        RECT -5.675 -0.240 41.205 0.240 ;
        RECT 0.000 0.240 0.290 0.670 ;
        RECT 1.675 0.240 1.965 0.670 ;
        RECT 5.140 0.240 5.430 0.670 ;
        RECT 6.815 0.240 7.105 0.670 ;
        RECT 10.280 0.240 10.570 0.670 ;
        RECT 11.955 0.240 12.245 0.670 ;
        RECT 15.420 0.240 15.710 0.670 ;
        RECT 17.095 0.240 17.385 0.670 ;
        RECT 20.560 0.240 20.850 0.670 ;
        RECT 22.235 0.240 22.525 0.670 ;
        RECT 25.700 0.240 25.990 0.670 ;
        RECT 27.375 0.240 27.665 0.670 ;
        RECT 30.840 0.240 31.130 0.670 ;
        RECT 32.515 0.240 32.805 0.670 ;
        RECT -3.925 0.240 -2.395 3.005 ;
        RECT 35.520 0.240 37.050 3.005 ;
        RECT 3.810 0.240 4.100 3.420 ;
        RECT 8.950 0.240 9.240 3.420 ;
        RECT 14.090 0.240 14.380 3.420 ;
        RECT 19.230 0.240 19.520 3.420 ;
        RECT 24.370 0.240 24.660 3.420 ;
        RECT 29.510 0.240 29.800 3.420 ;
        RECT 34.650 0.240 34.940 3.420 ;
        RECT -7.360 22.670 -6.210 23.100 ;
        RECT -2.600 20.335 -1.070 23.100 ;
        RECT -0.030 19.920 0.260 23.100 ;
        RECT 1.325 22.670 1.615 23.100 ;
        RECT 3.000 22.670 3.290 23.100 ;
        RECT 5.110 19.920 5.400 23.100 ;
        RECT 6.465 22.670 6.755 23.100 ;
        RECT 8.140 22.670 8.430 23.100 ;
        RECT 10.250 19.920 10.540 23.100 ;
        RECT 11.605 22.670 11.895 23.100 ;
        RECT 13.280 22.670 13.570 23.100 ;
        RECT 16.745 22.670 17.035 23.100 ;
        RECT 18.420 22.670 18.710 23.100 ;
        RECT 20.530 19.920 20.820 23.100 ;
        RECT 21.885 22.670 22.175 23.100 ;
        RECT 23.560 22.670 23.850 23.100 ;
        RECT 25.670 19.920 25.960 23.100 ;
        RECT 27.025 22.670 27.315 23.100 ;
        RECT 28.700 22.670 28.990 23.100 ;
        RECT 30.810 19.920 31.100 23.100 ;
        RECT 32.165 22.670 32.455 23.100 ;
        RECT 33.840 22.670 34.130 23.100 ;
        RECT 36.845 20.335 38.375 23.100 ;
        RECT 40.725 0.240 41.205 23.100 ;
        RECT -10.815 23.100 41.205 23.580 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -14.190 -15.390 44.580 -15.100 ;
        RECT -14.190 -15.100 -13.900 5.595 ;
        RECT -14.730 5.595 -13.900 6.075 ;
        RECT -14.190 6.075 -13.900 26.770 ;
        RECT 44.290 -15.100 44.580 26.770 ;
        RECT -14.190 26.770 44.580 27.060 ;
    END
  END VSUB
  PIN VCTRL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.615 -11.940 7.875 -4.135 ;
    END
  END VCTRL
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -10.745 14.065 -6.640 14.355 ;
        RECT -10.745 14.355 -10.425 21.495 ;
        RECT -10.745 21.495 -6.640 21.785 ;
    END
  END OUT
  OBS
    LAYER li1 ;
      RECT 15.020 -0.085 19.890 0.085 ;
      RECT 15.035 0.360 15.205 0.690 ;
      RECT 15.035 3.110 15.205 3.440 ;
      RECT 3.425 5.570 3.595 5.900 ;
      RECT 8.565 5.570 8.735 5.900 ;
      RECT 13.705 5.570 13.875 5.900 ;
      RECT 18.845 5.570 19.015 5.900 ;
      RECT 23.985 5.570 24.155 5.900 ;
      RECT 29.125 5.570 29.295 5.900 ;
      RECT 34.265 5.570 34.435 5.900 ;
      RECT 0.490 4.475 0.660 6.045 ;
      RECT 5.630 4.475 5.800 6.045 ;
      RECT 10.770 4.475 10.940 6.045 ;
      RECT 15.910 4.475 16.080 6.045 ;
      RECT 21.050 4.475 21.220 6.045 ;
      RECT 26.190 4.475 26.360 6.045 ;
      RECT 31.330 4.475 31.500 6.045 ;
      RECT 0.060 4.695 0.230 6.480 ;
      RECT 5.200 4.695 5.370 6.480 ;
      RECT 10.340 4.695 10.510 6.480 ;
      RECT 15.480 4.695 15.650 6.480 ;
      RECT 20.620 4.695 20.790 6.480 ;
      RECT 25.760 4.695 25.930 6.480 ;
      RECT 30.900 4.695 31.070 6.480 ;
      RECT 15.035 6.230 15.205 6.560 ;
      RECT 15.035 10.980 15.205 11.310 ;
      RECT 15.065 11.585 19.845 11.755 ;
      RECT 15.020 23.255 19.890 23.425 ;
      RECT -13.020 -14.220 43.410 -13.890 ;
      RECT -13.020 -13.890 -12.690 25.560 ;
      RECT 43.080 -13.890 43.410 25.560 ;
      RECT -13.020 25.560 43.410 25.890 ;
      RECT -14.210 -15.410 44.600 -15.080 ;
      RECT -14.210 -15.080 -13.880 26.750 ;
      RECT 44.270 -15.080 44.600 26.750 ;
      RECT -14.210 26.750 44.600 27.080 ;
      RECT 25.345 11.585 30.125 11.755 ;
      RECT 17.585 12.605 17.755 16.615 ;
      RECT 19.260 12.605 19.430 16.615 ;
      RECT 22.725 12.605 22.895 16.615 ;
      RECT 24.400 12.605 24.570 16.615 ;
      RECT 27.865 12.605 28.035 16.615 ;
      RECT 29.540 12.605 29.710 16.615 ;
      RECT 33.005 12.605 33.175 16.615 ;
      RECT 34.680 12.605 34.850 16.615 ;
      RECT 38.145 12.605 38.315 16.615 ;
      RECT 25.300 23.255 30.170 23.425 ;
      RECT 35.125 16.780 35.295 17.110 ;
      RECT 31.315 17.440 31.485 17.770 ;
      RECT 30.870 17.520 31.040 18.635 ;
      RECT 34.680 16.860 34.850 18.645 ;
      RECT 30.440 17.965 30.610 18.865 ;
      RECT 34.250 17.295 34.420 18.865 ;
      RECT 34.250 19.095 34.420 19.680 ;
      RECT 30.440 19.225 30.610 19.745 ;
      RECT 30.870 19.415 31.040 20.150 ;
      RECT 34.680 19.350 34.850 20.150 ;
      RECT 29.985 19.900 30.155 20.230 ;
      RECT 31.315 19.900 31.485 20.230 ;
      RECT 35.125 19.900 35.295 20.230 ;
      RECT 33.005 20.395 33.175 22.555 ;
      RECT 34.680 20.395 34.850 22.555 ;
      RECT 38.145 20.395 38.315 22.555 ;
      RECT 32.225 20.525 32.395 22.900 ;
      RECT 33.900 20.525 34.070 22.900 ;
      RECT 37.365 20.525 37.535 22.900 ;
      RECT 31.780 22.650 31.950 22.980 ;
      RECT 33.455 22.650 33.625 22.980 ;
      RECT 36.920 22.650 37.090 22.980 ;
      RECT 29.985 16.780 30.155 17.110 ;
      RECT 30.440 23.255 35.310 23.425 ;
      RECT 35.580 23.255 40.450 23.425 ;
      RECT 25.730 19.415 25.900 20.150 ;
      RECT 29.540 19.350 29.710 20.150 ;
      RECT 24.400 16.860 24.570 18.645 ;
      RECT 29.540 16.860 29.710 18.645 ;
      RECT 21.035 19.900 21.205 20.230 ;
      RECT 24.845 19.900 25.015 20.230 ;
      RECT 26.175 19.900 26.345 20.230 ;
      RECT 26.175 17.440 26.345 17.770 ;
      RECT 20.160 17.965 20.330 18.865 ;
      RECT 23.970 17.295 24.140 18.865 ;
      RECT 17.585 20.395 17.755 22.555 ;
      RECT 19.260 20.395 19.430 22.555 ;
      RECT 22.725 20.395 22.895 22.555 ;
      RECT 24.400 20.395 24.570 22.555 ;
      RECT 27.865 20.395 28.035 22.555 ;
      RECT 29.540 20.395 29.710 22.555 ;
      RECT 25.300 17.965 25.470 18.865 ;
      RECT 29.110 17.295 29.280 18.865 ;
      RECT 24.845 16.780 25.015 17.110 ;
      RECT 16.805 20.525 16.975 22.900 ;
      RECT 18.480 20.525 18.650 22.900 ;
      RECT 21.945 20.525 22.115 22.900 ;
      RECT 23.620 20.525 23.790 22.900 ;
      RECT 27.085 20.525 27.255 22.900 ;
      RECT 28.760 20.525 28.930 22.900 ;
      RECT 20.590 17.520 20.760 18.635 ;
      RECT 23.970 19.095 24.140 19.680 ;
      RECT 29.110 19.095 29.280 19.680 ;
      RECT 16.360 22.650 16.530 22.980 ;
      RECT 18.035 22.650 18.205 22.980 ;
      RECT 21.500 22.650 21.670 22.980 ;
      RECT 23.175 22.650 23.345 22.980 ;
      RECT 26.640 22.650 26.810 22.980 ;
      RECT 28.315 22.650 28.485 22.980 ;
      RECT 25.730 17.520 25.900 18.635 ;
      RECT 20.160 19.225 20.330 19.745 ;
      RECT 25.300 19.225 25.470 19.745 ;
      RECT 20.160 23.255 25.030 23.425 ;
      RECT 21.035 17.440 21.205 17.770 ;
      RECT 20.590 19.415 20.760 20.150 ;
      RECT 24.400 19.350 24.570 20.150 ;
      RECT 20.205 11.585 24.985 11.755 ;
      RECT 21.400 6.725 21.570 10.735 ;
      RECT 16.360 12.030 16.530 12.360 ;
      RECT 18.035 12.030 18.205 12.360 ;
      RECT 21.500 12.030 21.670 12.360 ;
      RECT 23.175 12.030 23.345 12.360 ;
      RECT 26.640 12.030 26.810 12.360 ;
      RECT 28.315 12.030 28.485 12.360 ;
      RECT 16.805 12.110 16.975 16.335 ;
      RECT 18.480 12.110 18.650 16.335 ;
      RECT 21.945 12.110 22.115 16.335 ;
      RECT 23.620 12.110 23.790 16.335 ;
      RECT 27.085 12.110 27.255 16.335 ;
      RECT 28.760 12.110 28.930 16.335 ;
      RECT 23.075 6.725 23.245 10.735 ;
      RECT 26.540 6.725 26.710 10.735 ;
      RECT 28.215 6.725 28.385 10.735 ;
      RECT 15.480 7.005 15.650 11.230 ;
      RECT 17.155 7.005 17.325 11.230 ;
      RECT 20.620 7.005 20.790 11.230 ;
      RECT 22.295 7.005 22.465 11.230 ;
      RECT 25.760 7.005 25.930 11.230 ;
      RECT 27.435 7.005 27.605 11.230 ;
      RECT 20.175 6.230 20.345 6.560 ;
      RECT 16.710 10.980 16.880 11.310 ;
      RECT 20.175 10.980 20.345 11.310 ;
      RECT 21.850 10.980 22.020 11.310 ;
      RECT 25.315 10.980 25.485 11.310 ;
      RECT 26.990 10.980 27.160 11.310 ;
      RECT 25.315 6.230 25.485 6.560 ;
      RECT 16.260 6.725 16.430 10.735 ;
      RECT 17.935 6.725 18.105 10.735 ;
      RECT 36.820 6.725 36.990 10.735 ;
      RECT 30.485 11.585 35.265 11.755 ;
      RECT 35.625 11.585 40.405 11.755 ;
      RECT 30.900 7.005 31.070 11.230 ;
      RECT 32.225 12.110 32.395 16.335 ;
      RECT 33.900 12.110 34.070 16.335 ;
      RECT 37.365 12.110 37.535 16.335 ;
      RECT 32.575 7.005 32.745 11.230 ;
      RECT 36.040 7.005 36.210 11.230 ;
      RECT 30.455 10.980 30.625 11.310 ;
      RECT 32.130 10.980 32.300 11.310 ;
      RECT 30.455 6.230 30.625 6.560 ;
      RECT 35.595 10.980 35.765 11.310 ;
      RECT 31.780 12.030 31.950 12.360 ;
      RECT 33.455 12.030 33.625 12.360 ;
      RECT 36.920 12.030 37.090 12.360 ;
      RECT 31.680 6.725 31.850 10.735 ;
      RECT 33.355 6.725 33.525 10.735 ;
      RECT 0.475 19.900 0.645 20.230 ;
      RECT -1.300 12.605 -1.130 16.615 ;
      RECT 2.165 12.605 2.335 16.615 ;
      RECT 3.840 12.605 4.010 16.615 ;
      RECT 7.305 12.605 7.475 16.615 ;
      RECT 8.980 12.605 9.150 16.615 ;
      RECT 12.445 12.605 12.615 16.615 ;
      RECT 14.120 12.605 14.290 16.615 ;
      RECT -0.355 11.585 4.425 11.755 ;
      RECT 0.475 17.440 0.645 17.770 ;
      RECT -0.400 23.255 4.470 23.425 ;
      RECT 4.740 19.225 4.910 19.745 ;
      RECT 9.880 19.225 10.050 19.745 ;
      RECT 3.840 19.350 4.010 20.150 ;
      RECT 5.170 19.415 5.340 20.150 ;
      RECT 8.980 19.350 9.150 20.150 ;
      RECT 10.310 19.415 10.480 20.150 ;
      RECT 14.120 19.350 14.290 20.150 ;
      RECT 3.840 16.860 4.010 18.645 ;
      RECT 4.285 19.900 4.455 20.230 ;
      RECT 5.615 19.900 5.785 20.230 ;
      RECT 9.425 19.900 9.595 20.230 ;
      RECT 10.755 19.900 10.925 20.230 ;
      RECT 14.565 19.900 14.735 20.230 ;
      RECT 2.165 20.395 2.335 22.555 ;
      RECT 3.840 20.395 4.010 22.555 ;
      RECT 7.305 20.395 7.475 22.555 ;
      RECT 8.980 20.395 9.150 22.555 ;
      RECT 12.445 20.395 12.615 22.555 ;
      RECT 14.120 20.395 14.290 22.555 ;
      RECT 8.980 16.860 9.150 18.645 ;
      RECT 14.120 16.860 14.290 18.645 ;
      RECT 3.410 17.295 3.580 18.865 ;
      RECT 4.740 17.965 4.910 18.865 ;
      RECT 8.550 17.295 8.720 18.865 ;
      RECT 9.880 17.965 10.050 18.865 ;
      RECT 13.690 17.295 13.860 18.865 ;
      RECT 1.385 20.525 1.555 22.900 ;
      RECT 3.060 20.525 3.230 22.900 ;
      RECT 6.525 20.525 6.695 22.900 ;
      RECT 8.200 20.525 8.370 22.900 ;
      RECT 11.665 20.525 11.835 22.900 ;
      RECT 13.340 20.525 13.510 22.900 ;
      RECT 3.410 19.095 3.580 19.680 ;
      RECT 0.940 22.650 1.110 22.980 ;
      RECT 2.615 22.650 2.785 22.980 ;
      RECT 6.080 22.650 6.250 22.980 ;
      RECT 7.755 22.650 7.925 22.980 ;
      RECT 11.220 22.650 11.390 22.980 ;
      RECT 12.895 22.650 13.065 22.980 ;
      RECT 4.285 16.780 4.455 17.110 ;
      RECT 9.425 16.780 9.595 17.110 ;
      RECT 14.565 16.780 14.735 17.110 ;
      RECT 8.550 19.095 8.720 19.680 ;
      RECT 5.615 17.440 5.785 17.770 ;
      RECT 10.755 17.440 10.925 17.770 ;
      RECT 13.690 19.095 13.860 19.680 ;
      RECT 4.740 23.255 9.610 23.425 ;
      RECT 9.880 23.255 14.750 23.425 ;
      RECT 5.170 17.520 5.340 18.635 ;
      RECT 10.310 17.520 10.480 18.635 ;
      RECT -6.440 21.785 -6.270 22.900 ;
      RECT -5.995 22.650 -5.825 22.980 ;
      RECT -2.525 22.650 -2.355 22.980 ;
      RECT -2.080 20.525 -1.910 22.900 ;
      RECT -6.870 21.555 -6.700 22.455 ;
      RECT -10.680 23.255 -5.810 23.425 ;
      RECT -5.540 23.255 -0.670 23.425 ;
      RECT -1.300 20.395 -1.130 22.555 ;
      RECT 0.030 19.415 0.200 20.150 ;
      RECT -0.400 17.965 -0.230 18.865 ;
      RECT 0.030 17.520 0.200 18.635 ;
      RECT -0.400 19.225 -0.230 19.745 ;
      RECT -7.300 21.785 -7.130 22.900 ;
      RECT -2.625 6.725 -2.455 10.735 ;
      RECT -5.995 12.030 -5.825 12.360 ;
      RECT -0.385 10.980 -0.215 11.310 ;
      RECT -3.850 10.980 -3.680 11.310 ;
      RECT -7.300 12.110 -7.130 14.155 ;
      RECT -6.870 12.465 -6.700 14.295 ;
      RECT -2.080 12.110 -1.910 16.335 ;
      RECT -3.405 7.005 -3.235 11.230 ;
      RECT 0.060 7.005 0.230 11.230 ;
      RECT -10.635 11.585 -5.855 11.755 ;
      RECT -2.525 12.030 -2.355 12.360 ;
      RECT -5.495 11.585 -0.715 11.755 ;
      RECT -6.440 12.110 -6.270 14.155 ;
      RECT -0.385 6.230 -0.215 6.560 ;
      RECT 4.755 6.230 4.925 6.560 ;
      RECT 9.895 6.230 10.065 6.560 ;
      RECT 11.665 12.110 11.835 16.335 ;
      RECT 13.340 12.110 13.510 16.335 ;
      RECT 10.340 7.005 10.510 11.230 ;
      RECT 12.015 7.005 12.185 11.230 ;
      RECT 11.570 10.980 11.740 11.310 ;
      RECT 1.290 10.980 1.460 11.310 ;
      RECT 4.755 10.980 4.925 11.310 ;
      RECT 6.430 10.980 6.600 11.310 ;
      RECT 2.515 6.725 2.685 10.735 ;
      RECT 1.385 12.110 1.555 16.335 ;
      RECT 5.980 6.725 6.150 10.735 ;
      RECT 11.120 6.725 11.290 10.735 ;
      RECT 11.220 12.030 11.390 12.360 ;
      RECT 0.840 6.725 1.010 10.735 ;
      RECT 9.895 10.980 10.065 11.310 ;
      RECT 1.735 7.005 1.905 11.230 ;
      RECT 5.200 7.005 5.370 11.230 ;
      RECT 6.875 7.005 7.045 11.230 ;
      RECT 7.655 6.725 7.825 10.735 ;
      RECT 7.755 12.030 7.925 12.360 ;
      RECT 12.895 12.030 13.065 12.360 ;
      RECT 12.795 6.725 12.965 10.735 ;
      RECT 3.060 12.110 3.230 16.335 ;
      RECT 6.525 12.110 6.695 16.335 ;
      RECT 0.940 12.030 1.110 12.360 ;
      RECT 2.615 12.030 2.785 12.360 ;
      RECT 8.200 12.110 8.370 16.335 ;
      RECT 4.785 11.585 9.565 11.755 ;
      RECT 9.925 11.585 14.705 11.755 ;
      RECT 6.080 12.030 6.250 12.360 ;
      RECT 9.440 3.595 9.610 4.115 ;
      RECT 14.580 3.595 14.750 4.115 ;
      RECT 0.490 3.660 0.660 4.245 ;
      RECT 5.630 3.660 5.800 4.245 ;
      RECT 10.770 3.660 10.940 4.245 ;
      RECT 4.300 4.475 4.470 5.375 ;
      RECT 9.440 4.475 9.610 5.375 ;
      RECT 14.580 4.475 14.750 5.375 ;
      RECT 3.870 4.705 4.040 5.820 ;
      RECT 9.010 4.705 9.180 5.820 ;
      RECT 14.150 4.705 14.320 5.820 ;
      RECT -0.660 -10.440 -0.490 -10.110 ;
      RECT 1.015 -10.440 1.185 -10.110 ;
      RECT 2.690 -10.440 2.860 -10.110 ;
      RECT 4.365 -10.440 4.535 -10.110 ;
      RECT -8.980 -11.175 -8.810 -9.810 ;
      RECT -7.700 -10.820 -7.530 -9.670 ;
      RECT -6.030 -10.960 -5.860 -6.950 ;
      RECT -3.580 -10.960 -3.410 -6.950 ;
      RECT -6.810 -10.680 -6.640 -6.455 ;
      RECT -5.250 -10.680 -5.080 -6.455 ;
      RECT -4.360 -10.680 -4.190 -6.455 ;
      RECT -2.800 -10.680 -2.630 -6.455 ;
      RECT -7.255 -6.705 -7.085 -6.375 ;
      RECT -4.805 -6.705 -4.635 -6.375 ;
      RECT -1.890 -10.360 -1.720 -6.135 ;
      RECT -0.215 -10.360 -0.045 -6.135 ;
      RECT 1.460 -10.360 1.630 -6.135 ;
      RECT 3.135 -10.360 3.305 -6.135 ;
      RECT 4.810 -10.360 4.980 -6.135 ;
      RECT -1.110 -9.865 -0.940 -5.855 ;
      RECT 0.565 -9.865 0.735 -5.855 ;
      RECT 2.240 -9.865 2.410 -5.855 ;
      RECT 3.915 -9.865 4.085 -5.855 ;
      RECT 5.590 -9.865 5.760 -5.855 ;
      RECT -7.255 -4.460 -7.085 -4.130 ;
      RECT 7.660 -4.460 7.830 -4.130 ;
      RECT -7.700 -4.165 -7.530 -3.265 ;
      RECT 3.485 -4.165 3.655 -2.925 ;
      RECT -9.480 -3.935 -9.310 -2.820 ;
      RECT -9.925 -3.070 -9.755 -2.740 ;
      RECT 2.205 -3.935 2.375 -2.480 ;
      RECT 4.765 -3.935 4.935 -2.480 ;
      RECT 5.210 -2.730 5.380 -2.400 ;
      RECT -6.810 -4.380 -6.640 -2.005 ;
      RECT -5.250 -4.380 -5.080 -2.005 ;
      RECT -3.580 -4.165 -3.410 -2.005 ;
      RECT -6.030 -4.035 -5.860 -1.875 ;
      RECT -4.360 -4.035 -4.190 -1.660 ;
      RECT -4.805 -1.910 -4.635 -1.580 ;
      RECT 5.655 -4.380 5.825 -1.265 ;
      RECT 7.215 -4.380 7.385 -1.265 ;
      RECT 6.435 -3.975 6.605 -1.075 ;
      RECT -9.960 -0.705 8.270 -0.535 ;
      RECT -5.540 -0.085 -0.670 0.085 ;
      RECT -0.400 -0.085 4.470 0.085 ;
      RECT 4.740 -0.085 9.610 0.085 ;
      RECT 9.880 -0.085 14.750 0.085 ;
      RECT -9.915 -11.700 8.225 -11.530 ;
      RECT -3.850 0.360 -3.680 0.690 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 1.290 0.360 1.460 0.690 ;
      RECT 4.755 0.360 4.925 0.690 ;
      RECT 6.430 0.360 6.600 0.690 ;
      RECT 9.895 0.360 10.065 0.690 ;
      RECT 11.570 0.360 11.740 0.690 ;
      RECT -9.425 -11.255 -9.255 -10.925 ;
      RECT -3.405 0.440 -3.235 2.815 ;
      RECT 0.060 0.440 0.230 2.815 ;
      RECT 1.735 0.440 1.905 2.815 ;
      RECT 5.200 0.440 5.370 2.815 ;
      RECT 6.875 0.440 7.045 2.815 ;
      RECT 10.340 0.440 10.510 2.815 ;
      RECT 12.015 0.440 12.185 2.815 ;
      RECT -2.625 0.785 -2.455 2.945 ;
      RECT 0.840 0.785 1.010 2.945 ;
      RECT 2.515 0.785 2.685 2.945 ;
      RECT 5.980 0.785 6.150 2.945 ;
      RECT 7.655 0.785 7.825 2.945 ;
      RECT 11.120 0.785 11.290 2.945 ;
      RECT 12.795 0.785 12.965 2.945 ;
      RECT -0.385 3.110 -0.215 3.440 ;
      RECT 3.425 3.110 3.595 3.440 ;
      RECT 4.755 3.110 4.925 3.440 ;
      RECT 8.565 3.110 8.735 3.440 ;
      RECT 9.895 3.110 10.065 3.440 ;
      RECT 13.705 3.110 13.875 3.440 ;
      RECT -2.335 -10.440 -2.165 -10.110 ;
      RECT 3.870 3.190 4.040 3.925 ;
      RECT 9.010 3.190 9.180 3.925 ;
      RECT 14.150 3.190 14.320 3.925 ;
      RECT 0.060 3.190 0.230 3.990 ;
      RECT 5.200 3.190 5.370 3.990 ;
      RECT 10.340 3.190 10.510 3.990 ;
      RECT 4.300 3.595 4.470 4.115 ;
      RECT 20.620 3.190 20.790 3.990 ;
      RECT 25.760 3.190 25.930 3.990 ;
      RECT 30.900 3.190 31.070 3.990 ;
      RECT 36.040 0.440 36.210 2.815 ;
      RECT 25.315 0.360 25.485 0.690 ;
      RECT 26.990 0.360 27.160 0.690 ;
      RECT 19.720 3.595 19.890 4.115 ;
      RECT 24.860 3.595 25.030 4.115 ;
      RECT 30.000 3.595 30.170 4.115 ;
      RECT 35.140 3.595 35.310 4.115 ;
      RECT 30.455 0.360 30.625 0.690 ;
      RECT 32.130 0.360 32.300 0.690 ;
      RECT 35.595 0.360 35.765 0.690 ;
      RECT 15.910 3.660 16.080 4.245 ;
      RECT 21.050 3.660 21.220 4.245 ;
      RECT 26.190 3.660 26.360 4.245 ;
      RECT 31.330 3.660 31.500 4.245 ;
      RECT 20.160 -0.085 25.030 0.085 ;
      RECT 25.300 -0.085 30.170 0.085 ;
      RECT 16.260 0.785 16.430 2.945 ;
      RECT 19.720 4.475 19.890 5.375 ;
      RECT 24.860 4.475 25.030 5.375 ;
      RECT 30.000 4.475 30.170 5.375 ;
      RECT 35.140 4.475 35.310 5.375 ;
      RECT 17.935 0.785 18.105 2.945 ;
      RECT 21.400 0.785 21.570 2.945 ;
      RECT 23.075 0.785 23.245 2.945 ;
      RECT 19.290 4.705 19.460 5.820 ;
      RECT 24.430 4.705 24.600 5.820 ;
      RECT 29.570 4.705 29.740 5.820 ;
      RECT 34.710 4.705 34.880 5.820 ;
      RECT 26.540 0.785 26.710 2.945 ;
      RECT 28.215 0.785 28.385 2.945 ;
      RECT 31.680 0.785 31.850 2.945 ;
      RECT 33.355 0.785 33.525 2.945 ;
      RECT 36.820 0.785 36.990 2.945 ;
      RECT 30.440 -0.085 35.310 0.085 ;
      RECT 35.580 -0.085 40.450 0.085 ;
      RECT 16.710 0.360 16.880 0.690 ;
      RECT 20.175 0.360 20.345 0.690 ;
      RECT 21.850 0.360 22.020 0.690 ;
      RECT 15.480 0.440 15.650 2.815 ;
      RECT 17.155 0.440 17.325 2.815 ;
      RECT 18.845 3.110 19.015 3.440 ;
      RECT 20.175 3.110 20.345 3.440 ;
      RECT 23.985 3.110 24.155 3.440 ;
      RECT 25.315 3.110 25.485 3.440 ;
      RECT 29.125 3.110 29.295 3.440 ;
      RECT 30.455 3.110 30.625 3.440 ;
      RECT 34.265 3.110 34.435 3.440 ;
      RECT 20.620 0.440 20.790 2.815 ;
      RECT 22.295 0.440 22.465 2.815 ;
      RECT 25.760 0.440 25.930 2.815 ;
      RECT 19.290 3.190 19.460 3.925 ;
      RECT 24.430 3.190 24.600 3.925 ;
      RECT 29.570 3.190 29.740 3.925 ;
      RECT 34.710 3.190 34.880 3.925 ;
      RECT 27.435 0.440 27.605 2.815 ;
      RECT 30.900 0.440 31.070 2.815 ;
      RECT 32.575 0.440 32.745 2.815 ;
      RECT 15.480 3.190 15.650 3.990 ;
    LAYER met1 ;
      RECT 10.280 2.715 13.025 3.420 ;
      RECT 3.350 4.705 3.670 5.880 ;
      RECT 8.490 4.705 8.810 5.880 ;
      RECT 10.710 4.015 13.950 4.705 ;
      RECT 13.630 4.705 13.950 5.880 ;
      RECT 18.770 4.705 19.090 5.880 ;
      RECT 23.910 4.705 24.230 5.880 ;
      RECT 29.050 4.705 29.370 5.880 ;
      RECT 34.190 4.705 34.510 5.880 ;
      RECT -0.460 3.130 -0.140 6.540 ;
      RECT 4.680 3.130 5.000 6.540 ;
      RECT 9.820 3.130 10.140 6.540 ;
      RECT 14.960 3.130 15.280 6.540 ;
      RECT 20.100 3.130 20.420 6.540 ;
      RECT 25.240 3.130 25.560 6.540 ;
      RECT 30.380 3.130 30.700 6.540 ;
      RECT 10.280 6.250 13.025 6.955 ;
      RECT 12.385 16.385 14.350 17.090 ;
      RECT 10.680 18.635 13.920 19.325 ;
      RECT 12.385 19.920 14.350 20.625 ;
      RECT 30.840 6.250 33.585 6.955 ;
      RECT 17.890 6.650 18.150 6.665 ;
      RECT 17.875 6.665 18.165 6.955 ;
      RECT 17.890 6.955 18.150 6.970 ;
      RECT 14.960 11.000 15.280 11.290 ;
      RECT 16.635 11.000 16.955 11.290 ;
      RECT 20.100 11.000 20.420 11.290 ;
      RECT 21.775 11.000 22.095 11.290 ;
      RECT 25.240 11.000 25.560 11.290 ;
      RECT 26.915 11.000 27.235 11.290 ;
      RECT 30.380 11.000 30.700 11.290 ;
      RECT 32.055 11.000 32.375 11.290 ;
      RECT 12.820 12.050 13.140 12.340 ;
      RECT 16.285 12.050 16.605 12.340 ;
      RECT 17.960 12.050 18.280 12.340 ;
      RECT 21.425 12.050 21.745 12.340 ;
      RECT 23.100 12.050 23.420 12.340 ;
      RECT 26.565 12.050 26.885 12.340 ;
      RECT 28.240 12.050 28.560 12.340 ;
      RECT 31.705 12.050 32.025 12.340 ;
      RECT 33.380 12.050 33.700 12.340 ;
      RECT 17.540 16.370 17.800 16.385 ;
      RECT 17.525 16.385 17.815 16.675 ;
      RECT 17.540 16.675 17.800 16.690 ;
      RECT 19.215 16.370 19.475 16.385 ;
      RECT 19.200 16.385 19.490 16.675 ;
      RECT 19.215 16.675 19.475 16.690 ;
      RECT 15.420 6.250 16.490 6.955 ;
      RECT 22.665 16.385 24.630 17.090 ;
      RECT 27.805 16.385 29.770 17.090 ;
      RECT 32.945 16.385 34.910 17.090 ;
      RECT 20.100 18.635 20.390 19.455 ;
      RECT 25.240 18.635 25.530 19.455 ;
      RECT 30.380 18.635 30.670 19.455 ;
      RECT 20.560 6.250 23.305 6.955 ;
      RECT 14.490 16.800 14.810 20.210 ;
      RECT 20.960 17.460 21.280 18.635 ;
      RECT 20.960 18.635 24.200 19.325 ;
      RECT 20.960 19.325 21.280 20.210 ;
      RECT 24.770 16.800 25.090 20.210 ;
      RECT 26.100 17.460 26.420 18.635 ;
      RECT 26.100 18.635 29.340 19.325 ;
      RECT 26.100 19.325 26.420 20.210 ;
      RECT 29.910 16.800 30.230 20.210 ;
      RECT 31.240 17.460 31.560 18.635 ;
      RECT 31.240 18.635 34.480 19.325 ;
      RECT 31.240 19.325 31.560 20.210 ;
      RECT 35.050 16.800 35.370 20.210 ;
      RECT 25.700 6.250 28.445 6.955 ;
      RECT 22.665 19.920 24.630 20.625 ;
      RECT 27.805 19.920 29.770 20.625 ;
      RECT 32.945 19.920 34.910 20.625 ;
      RECT 17.540 20.320 17.800 20.335 ;
      RECT 17.525 20.335 17.815 20.625 ;
      RECT 17.540 20.625 17.800 20.640 ;
      RECT 19.215 20.320 19.475 20.335 ;
      RECT 19.200 20.335 19.490 20.625 ;
      RECT 19.215 20.625 19.475 20.640 ;
      RECT 12.820 22.670 13.140 22.960 ;
      RECT 16.285 22.670 16.605 22.960 ;
      RECT 17.960 22.670 18.280 22.960 ;
      RECT 21.425 22.670 21.745 22.960 ;
      RECT 23.100 22.670 23.420 22.960 ;
      RECT 26.565 22.670 26.885 22.960 ;
      RECT 28.240 22.670 28.560 22.960 ;
      RECT 31.705 22.670 32.025 22.960 ;
      RECT 33.380 22.670 33.700 22.960 ;
      RECT 10.680 17.460 11.000 18.635 ;
      RECT 10.680 19.325 11.000 20.210 ;
      RECT 11.495 11.000 11.815 11.290 ;
      RECT 0.865 12.050 1.185 12.340 ;
      RECT 2.540 12.050 2.860 12.340 ;
      RECT 6.005 12.050 6.325 12.340 ;
      RECT 2.105 16.385 4.070 17.090 ;
      RECT 7.245 16.385 9.210 17.090 ;
      RECT 2.105 19.920 4.070 20.625 ;
      RECT 7.245 19.920 9.210 20.625 ;
      RECT 7.680 12.050 8.000 12.340 ;
      RECT 11.145 12.050 11.465 12.340 ;
      RECT 0.000 6.250 2.745 6.955 ;
      RECT 5.140 6.250 7.885 6.955 ;
      RECT 4.680 18.635 4.970 19.455 ;
      RECT 9.820 18.635 10.110 19.455 ;
      RECT -6.070 12.050 -5.750 18.635 ;
      RECT -6.070 18.635 -0.170 19.455 ;
      RECT -6.070 19.455 -5.750 22.960 ;
      RECT 0.865 22.670 1.185 22.960 ;
      RECT 2.540 22.670 2.860 22.960 ;
      RECT 6.005 22.670 6.325 22.960 ;
      RECT 7.680 22.670 8.000 22.960 ;
      RECT 11.145 22.670 11.465 22.960 ;
      RECT -0.460 11.000 -0.140 11.290 ;
      RECT 1.215 11.000 1.535 11.290 ;
      RECT 4.680 11.000 5.000 11.290 ;
      RECT 0.400 17.460 0.720 18.635 ;
      RECT 0.400 18.635 3.640 19.325 ;
      RECT 0.400 19.325 0.720 20.210 ;
      RECT 4.210 16.800 4.530 20.210 ;
      RECT 5.540 17.460 5.860 18.635 ;
      RECT 5.540 18.635 8.780 19.325 ;
      RECT 5.540 19.325 5.860 20.210 ;
      RECT 9.350 16.800 9.670 20.210 ;
      RECT 6.355 11.000 6.675 11.290 ;
      RECT 9.820 11.000 10.140 11.290 ;
      RECT 8.490 3.130 8.810 4.015 ;
      RECT 5.570 4.015 8.810 4.705 ;
      RECT 0.430 4.015 3.670 4.705 ;
      RECT 3.350 3.130 3.670 4.015 ;
      RECT 9.820 0.380 10.140 0.670 ;
      RECT 11.495 0.380 11.815 0.670 ;
      RECT 0.000 2.715 2.745 3.420 ;
      RECT 5.140 2.715 7.885 3.420 ;
      RECT -6.075 -11.035 -5.815 -11.020 ;
      RECT -6.090 -11.020 -5.800 -10.730 ;
      RECT -6.075 -10.730 -5.815 -10.715 ;
      RECT 4.240 3.885 4.530 4.705 ;
      RECT 9.380 3.885 9.670 4.705 ;
      RECT -3.625 -11.035 -3.365 -11.020 ;
      RECT -3.640 -11.020 -3.350 -10.730 ;
      RECT -3.625 -10.730 -3.365 -10.715 ;
      RECT -0.705 -11.235 -0.445 -10.420 ;
      RECT -0.735 -10.420 -0.415 -10.130 ;
      RECT 0.970 -11.235 1.230 -10.420 ;
      RECT 0.940 -10.420 1.260 -10.130 ;
      RECT 2.645 -11.235 2.905 -10.420 ;
      RECT 2.615 -10.420 2.935 -10.130 ;
      RECT -7.330 -6.685 -7.010 -6.395 ;
      RECT -4.880 -6.685 -4.560 -6.395 ;
      RECT -4.420 -6.685 -2.570 -6.395 ;
      RECT -9.500 -11.235 -9.180 -9.900 ;
      RECT -9.500 -9.900 -7.470 -9.610 ;
      RECT -9.500 -9.610 -9.180 -5.825 ;
      RECT -9.500 -5.825 -3.335 -5.535 ;
      RECT -1.170 -6.085 -0.880 -5.795 ;
      RECT -1.155 -5.795 -0.895 -5.380 ;
      RECT 5.530 -6.085 5.820 -5.795 ;
      RECT 5.545 -5.795 5.805 -5.380 ;
      RECT 5.960 -10.835 6.220 -5.380 ;
      RECT -6.870 -6.685 -5.020 -6.395 ;
      RECT -5.310 -6.395 -5.020 -6.255 ;
      RECT -5.310 -6.255 -1.660 -5.965 ;
      RECT -1.950 -5.965 -1.660 -5.270 ;
      RECT -1.965 -5.270 -1.645 -5.010 ;
      RECT 0.505 -6.085 0.795 -5.795 ;
      RECT 0.520 -5.795 0.780 -4.980 ;
      RECT 3.855 -6.085 4.145 -5.795 ;
      RECT 3.870 -5.795 4.130 -4.980 ;
      RECT 2.180 -6.085 2.470 -5.795 ;
      RECT 2.195 -5.795 2.455 -4.580 ;
      RECT -6.870 -4.440 -5.020 -4.150 ;
      RECT 7.585 -4.440 7.905 -4.150 ;
      RECT 3.425 -4.440 7.445 -4.150 ;
      RECT 3.425 -4.150 3.715 -3.935 ;
      RECT -3.625 -4.240 -3.365 -4.225 ;
      RECT -3.640 -4.225 -3.350 -3.935 ;
      RECT -3.625 -3.935 -3.365 -3.920 ;
      RECT -10.000 -5.395 -2.105 -5.105 ;
      RECT -2.395 -5.105 -2.105 -4.870 ;
      RECT -2.410 -4.870 -2.090 -4.610 ;
      RECT -10.000 -5.105 -9.680 -4.440 ;
      RECT -10.000 -4.440 -7.010 -4.150 ;
      RECT -7.760 -4.150 -7.470 -3.935 ;
      RECT -10.000 -4.150 -9.680 -2.760 ;
      RECT -10.095 -11.855 8.405 -11.375 ;
      RECT -9.040 -11.375 -8.750 -10.945 ;
      RECT -1.950 -11.375 -1.660 -10.420 ;
      RECT 4.750 -11.375 5.040 -10.420 ;
      RECT -2.410 -10.420 -1.660 -10.130 ;
      RECT -0.275 -11.375 0.015 -10.130 ;
      RECT 1.400 -11.375 1.690 -10.130 ;
      RECT 3.075 -11.375 3.365 -10.130 ;
      RECT 4.290 -10.420 5.040 -10.130 ;
      RECT 8.045 -11.375 8.335 -2.710 ;
      RECT 5.135 -2.710 8.335 -2.420 ;
      RECT -6.075 -2.120 -5.815 -2.105 ;
      RECT -6.090 -2.105 -5.800 -1.815 ;
      RECT -6.075 -1.815 -5.815 -1.800 ;
      RECT -4.880 -1.890 -4.560 -1.600 ;
      RECT 6.390 -1.320 6.650 -1.305 ;
      RECT 6.375 -1.305 6.665 -1.015 ;
      RECT 6.390 -1.015 6.650 -1.000 ;
      RECT -0.460 0.380 -0.140 0.670 ;
      RECT 1.215 0.380 1.535 0.670 ;
      RECT 4.680 0.380 5.000 0.670 ;
      RECT 6.355 0.380 6.675 0.670 ;
      RECT 29.050 3.130 29.370 4.015 ;
      RECT 26.130 4.015 29.370 4.705 ;
      RECT 15.850 4.015 19.090 4.705 ;
      RECT 34.190 3.130 34.510 4.015 ;
      RECT 31.270 4.015 34.510 4.705 ;
      RECT 13.630 3.130 13.950 4.015 ;
      RECT 23.910 3.130 24.230 4.015 ;
      RECT 20.990 4.015 24.230 4.705 ;
      RECT 18.770 3.130 19.090 4.015 ;
      RECT 20.560 2.715 23.305 3.420 ;
      RECT 25.700 2.715 28.445 3.420 ;
      RECT 30.840 2.715 33.585 3.420 ;
      RECT 21.775 0.380 22.095 0.670 ;
      RECT 25.240 0.380 25.560 0.670 ;
      RECT 14.520 3.885 14.810 4.705 ;
      RECT 19.660 3.885 19.950 4.705 ;
      RECT 24.800 3.885 25.090 4.705 ;
      RECT 29.940 3.885 30.230 4.705 ;
      RECT 35.080 3.885 35.370 4.705 ;
      RECT 26.915 0.380 27.235 0.670 ;
      RECT 30.380 0.380 30.700 0.670 ;
      RECT 32.055 0.380 32.375 0.670 ;
      RECT 17.890 2.700 18.150 2.715 ;
      RECT 17.875 2.715 18.165 3.005 ;
      RECT 17.890 3.005 18.150 3.020 ;
      RECT 14.960 0.380 15.280 0.670 ;
      RECT 16.635 0.380 16.955 0.670 ;
      RECT 20.100 0.380 20.420 0.670 ;
      RECT 15.420 2.715 16.490 3.420 ;
    LAYER met2 ;
      RECT -9.975 -11.755 -9.605 -11.475 ;
      RECT -2.410 -10.805 6.250 -10.545 ;
      RECT -7.300 -6.700 -7.040 -5.810 ;
      RECT -7.330 -5.810 -7.010 -5.550 ;
      RECT -4.850 -6.700 -4.590 -5.810 ;
      RECT -4.880 -5.810 -4.560 -5.550 ;
      RECT -2.410 -5.670 6.250 -5.410 ;
      RECT -2.410 -5.270 6.250 -5.010 ;
      RECT -2.410 -4.870 6.250 -4.610 ;
      RECT -3.655 -5.810 -3.335 -5.550 ;
      RECT -3.625 -5.550 -3.365 -3.920 ;
      RECT -6.870 -4.425 -6.550 -4.165 ;
      RECT -6.840 -4.165 -6.580 -1.350 ;
      RECT -6.850 -1.350 -6.570 -0.980 ;
      RECT -6.840 -0.980 -6.580 -0.350 ;
      RECT -4.420 -6.670 -4.100 -6.410 ;
      RECT -4.390 -6.410 -4.130 -0.720 ;
      RECT -4.400 -0.720 -4.120 -0.350 ;
      RECT -3.625 -11.205 6.650 -10.945 ;
      RECT -3.625 -10.945 -3.365 -10.715 ;
      RECT 6.390 -10.945 6.650 -0.735 ;
      RECT 6.380 -0.735 6.660 -0.365 ;
      RECT 6.390 -0.365 6.650 -0.350 ;
      RECT 17.880 2.675 18.160 3.045 ;
      RECT 15.580 2.880 15.860 3.250 ;
      RECT 3.350 4.230 5.000 4.490 ;
      RECT 8.490 4.230 10.140 4.490 ;
      RECT 13.630 4.230 15.280 4.490 ;
      RECT 18.770 4.230 20.420 4.490 ;
      RECT 23.910 4.230 25.560 4.490 ;
      RECT 29.050 4.230 30.700 4.490 ;
      RECT -0.485 4.220 -0.115 4.500 ;
      RECT 34.165 4.220 34.535 4.500 ;
      RECT 16.210 6.415 16.490 6.785 ;
      RECT 17.880 6.625 18.160 6.995 ;
      RECT -9.975 11.530 -9.605 11.810 ;
      RECT -0.535 11.015 40.985 11.030 ;
      RECT -0.535 11.030 40.995 11.275 ;
      RECT 40.715 11.275 40.995 11.400 ;
      RECT 40.725 11.400 40.985 12.065 ;
      RECT -0.535 12.065 40.985 12.325 ;
      RECT 17.530 16.345 17.810 16.715 ;
      RECT 19.205 16.345 19.485 16.715 ;
      RECT 4.210 18.850 5.860 19.110 ;
      RECT 9.350 18.850 11.000 19.110 ;
      RECT 14.490 18.850 21.280 19.110 ;
      RECT 24.770 18.850 26.420 19.110 ;
      RECT 29.910 18.850 31.560 19.110 ;
      RECT 0.375 18.840 0.745 19.120 ;
      RECT 35.025 18.840 35.395 19.120 ;
      RECT 17.530 20.295 17.810 20.665 ;
      RECT 19.205 20.295 19.485 20.665 ;
      RECT -6.075 -11.035 -5.815 -1.875 ;
      RECT -6.075 -1.875 -4.560 -1.615 ;
      RECT -6.075 -1.615 -5.815 0.395 ;
      RECT -6.075 0.395 35.445 0.655 ;
      RECT -6.075 0.655 -5.815 22.685 ;
      RECT -6.075 22.685 35.445 22.945 ;
    LAYER met3 ;
      RECT 6.275 -0.795 6.765 -0.700 ;
      RECT 6.275 -0.700 41.005 -0.400 ;
      RECT 6.275 -0.400 6.765 -0.305 ;
      RECT 40.705 -0.400 41.005 10.970 ;
      RECT 40.610 10.970 41.100 11.460 ;
      RECT -10.035 -11.860 -9.545 -11.615 ;
      RECT -10.090 -11.615 -9.490 11.670 ;
      RECT -10.035 11.670 -9.545 11.915 ;
      RECT -4.425 -0.700 -4.095 1.095 ;
      RECT -4.425 1.095 17.145 1.425 ;
      RECT 16.815 1.425 17.145 6.645 ;
      RECT 16.815 6.645 18.185 6.975 ;
      RECT 16.815 6.975 17.145 16.365 ;
      RECT 16.815 16.365 17.835 16.695 ;
      RECT 16.185 6.435 16.515 17.625 ;
      RECT 19.180 16.365 19.510 17.625 ;
      RECT 16.185 17.625 19.510 17.955 ;
      RECT -0.545 4.115 -0.055 4.210 ;
      RECT -0.545 4.210 0.710 4.510 ;
      RECT -0.545 4.510 -0.055 4.605 ;
      RECT 0.410 4.510 0.710 18.735 ;
      RECT 0.315 18.735 0.805 19.225 ;
      RECT 34.105 4.115 34.595 4.605 ;
      RECT 34.200 4.605 34.500 18.830 ;
      RECT 34.965 18.735 35.455 18.830 ;
      RECT 34.200 18.830 35.455 19.130 ;
      RECT 34.965 19.130 35.455 19.225 ;
      RECT -6.875 -1.330 5.425 -1.000 ;
      RECT 5.095 -1.000 5.425 0.465 ;
      RECT 5.095 0.465 20.140 0.795 ;
      RECT 19.810 0.795 20.140 2.695 ;
      RECT 17.855 2.695 20.140 3.025 ;
      RECT 19.810 3.025 20.140 19.055 ;
      RECT 17.505 19.055 20.140 19.385 ;
      RECT 17.505 19.385 17.835 20.645 ;
      RECT 15.555 2.900 15.885 21.575 ;
      RECT 19.180 20.315 19.510 21.575 ;
      RECT 15.555 21.575 19.510 21.905 ;
  END
END adc_clock

END LIBRARY
