VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO adc_clock
  CLASS BLOCK ;
  FOREIGN adc_clock 0 0 ;
  ORIGIN 21.510 19.790 ;
  SIZE 82.275 BY 55.060 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -19.780 -18.415 59.390 -18.125 ;
        RECT -19.780 -18.125 -19.490 15.480 ;
        RECT -4.925 8.715 -2.395 15.480 ;
        RECT 0.000 15.050 0.290 15.480 ;
        RECT 2.675 15.050 2.965 15.480 ;
        RECT 5.810 6.140 6.100 15.480 ;
        RECT 7.140 15.050 7.430 15.480 ;
        RECT 9.815 15.050 10.105 15.480 ;
        RECT 12.950 6.140 13.240 15.480 ;
        RECT 14.280 15.050 14.570 15.480 ;
        RECT 16.955 15.050 17.245 15.480 ;
        RECT 20.090 6.140 20.380 15.480 ;
        RECT 21.420 15.050 21.710 15.480 ;
        RECT 24.095 15.050 24.385 15.480 ;
        RECT 27.230 6.140 27.520 15.480 ;
        RECT 28.560 15.050 28.850 15.480 ;
        RECT 31.235 15.050 31.525 15.480 ;
        RECT 34.370 6.140 34.660 15.480 ;
        RECT 35.700 15.050 35.990 15.480 ;
        RECT 38.375 15.050 38.665 15.480 ;
        RECT 41.510 6.140 41.800 15.480 ;
        RECT 42.840 15.050 43.130 15.480 ;
        RECT 45.515 15.050 45.805 15.480 ;
        RECT 48.650 6.140 48.940 15.480 ;
        RECT 49.520 8.715 52.050 15.480 ;
        RECT -19.780 15.480 56.585 15.960 ;
        RECT -9.360 15.960 -8.210 16.390 ;
        RECT 1.325 15.960 1.615 16.390 ;
        RECT 4.000 15.960 4.290 16.390 ;
        RECT 8.465 15.960 8.755 16.390 ;
        RECT 11.140 15.960 11.430 16.390 ;
        RECT 15.605 15.960 15.895 16.390 ;
        RECT 18.280 15.960 18.570 16.390 ;
        RECT 22.745 15.960 23.035 16.390 ;
        RECT 25.420 15.960 25.710 16.390 ;
        RECT 29.885 15.960 30.175 16.390 ;
        RECT 32.560 15.960 32.850 16.390 ;
        RECT 37.025 15.960 37.315 16.390 ;
        RECT 39.700 15.960 39.990 16.390 ;
        RECT 44.165 15.960 44.455 16.390 ;
        RECT 46.840 15.960 47.130 16.390 ;
        RECT -3.600 15.960 -1.070 22.725 ;
        RECT 50.845 15.960 53.375 22.725 ;
        RECT -0.030 15.960 0.260 25.300 ;
        RECT 7.110 15.960 7.400 25.300 ;
        RECT 14.250 15.960 14.540 25.300 ;
        RECT 28.530 15.960 28.820 25.300 ;
        RECT 35.670 15.960 35.960 25.300 ;
        RECT 42.810 15.960 43.100 25.300 ;
        RECT -19.780 15.960 -19.490 33.605 ;
        RECT 59.100 -18.125 59.390 33.605 ;
        RECT -19.780 33.605 59.390 33.895 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 10.995 -4.330 15.845 -4.040 ;
        RECT -17.040 -6.270 -16.750 -0.860 ;
        RECT -5.420 -6.190 -5.130 -0.860 ;
        RECT 10.995 -4.040 11.285 -0.860 ;
        RECT 15.555 -4.040 15.845 -0.860 ;
        RECT 21.635 -6.270 21.925 -0.860 ;
        RECT 23.805 -6.270 24.095 -0.860 ;
        RECT -17.595 -0.860 24.710 -0.380 ;
        RECT -7.675 -0.380 24.710 -0.240 ;
        RECT -7.675 -0.240 57.205 0.240 ;
        RECT 0.000 0.240 0.290 0.670 ;
        RECT 2.675 0.240 2.965 0.670 ;
        RECT 7.140 0.240 7.430 0.670 ;
        RECT 9.815 0.240 10.105 0.670 ;
        RECT 14.280 0.240 14.570 0.670 ;
        RECT 16.955 0.240 17.245 0.670 ;
        RECT 21.420 0.240 21.710 0.670 ;
        RECT 24.095 0.240 24.385 0.670 ;
        RECT 28.560 0.240 28.850 0.670 ;
        RECT 31.235 0.240 31.525 0.670 ;
        RECT 35.700 0.240 35.990 0.670 ;
        RECT 38.375 0.240 38.665 0.670 ;
        RECT 42.840 0.240 43.130 0.670 ;
        RECT 45.515 0.240 45.805 0.670 ;
        RECT -4.925 0.240 -2.395 3.005 ;
        RECT 49.520 0.240 52.050 3.005 ;
        RECT 5.810 0.240 6.100 3.420 ;
        RECT 12.950 0.240 13.240 3.420 ;
        RECT 20.090 0.240 20.380 3.420 ;
        RECT 27.230 0.240 27.520 3.420 ;
        RECT 34.370 0.240 34.660 3.420 ;
        RECT 41.510 0.240 41.800 3.420 ;
        RECT 48.650 0.240 48.940 3.420 ;
        RECT -9.360 30.770 -8.210 31.200 ;
        RECT -3.600 28.435 -1.070 31.200 ;
        RECT -0.030 28.020 0.260 31.200 ;
        RECT 1.325 30.770 1.615 31.200 ;
        RECT 4.000 30.770 4.290 31.200 ;
        RECT 7.110 28.020 7.400 31.200 ;
        RECT 8.465 30.770 8.755 31.200 ;
        RECT 11.140 30.770 11.430 31.200 ;
        RECT 14.250 28.020 14.540 31.200 ;
        RECT 15.605 30.770 15.895 31.200 ;
        RECT 18.280 30.770 18.570 31.200 ;
        RECT 22.745 30.770 23.035 31.200 ;
        RECT 25.420 30.770 25.710 31.200 ;
        RECT 28.530 28.020 28.820 31.200 ;
        RECT 29.885 30.770 30.175 31.200 ;
        RECT 32.560 30.770 32.850 31.200 ;
        RECT 35.670 28.020 35.960 31.200 ;
        RECT 37.025 30.770 37.315 31.200 ;
        RECT 39.700 30.770 39.990 31.200 ;
        RECT 42.810 28.020 43.100 31.200 ;
        RECT 44.165 30.770 44.455 31.200 ;
        RECT 46.840 30.770 47.130 31.200 ;
        RECT 50.845 28.435 53.375 31.200 ;
        RECT 56.725 0.240 57.205 31.200 ;
        RECT -14.815 31.200 57.205 31.680 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -20.970 -19.605 60.580 -19.315 ;
        RECT -20.970 -19.315 -20.680 7.500 ;
        RECT -21.510 7.500 -20.680 7.980 ;
        RECT -20.970 7.980 -20.680 34.795 ;
        RECT 60.290 -19.315 60.580 34.795 ;
        RECT -20.970 34.795 60.580 35.085 ;
    END
  END VSUB
  PIN VCTRL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.465 -16.230 19.725 -6.935 ;
    END
  END VCTRL
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -14.745 18.115 -8.640 18.405 ;
        RECT -14.745 18.405 -14.425 29.595 ;
        RECT -14.745 29.595 -8.640 29.885 ;
    END
  END OUT
  OBS
    LAYER li1 ;
      RECT -17.415 -15.990 24.530 -15.820 ;
      RECT -17.460 -0.705 24.575 -0.535 ;
      RECT 13.880 -0.085 20.750 0.085 ;
      RECT 19.705 3.110 19.875 3.440 ;
      RECT 19.705 6.120 19.875 6.450 ;
      RECT 0.490 5.025 0.660 8.025 ;
      RECT 7.630 5.025 7.800 8.025 ;
      RECT 14.770 5.025 14.940 8.025 ;
      RECT 21.910 5.025 22.080 8.025 ;
      RECT 29.050 5.025 29.220 8.025 ;
      RECT 36.190 5.025 36.360 8.025 ;
      RECT 43.330 5.025 43.500 8.025 ;
      RECT 0.060 5.315 0.230 8.530 ;
      RECT 7.200 5.315 7.370 8.530 ;
      RECT 14.340 5.315 14.510 8.530 ;
      RECT 21.480 5.315 21.650 8.530 ;
      RECT 28.620 5.315 28.790 8.530 ;
      RECT 35.760 5.315 35.930 8.530 ;
      RECT 42.900 5.315 43.070 8.530 ;
      RECT 13.925 15.635 20.705 15.805 ;
      RECT 19.690 23.415 19.860 26.415 ;
      RECT 19.690 26.645 19.860 27.845 ;
      RECT 13.880 31.355 20.750 31.525 ;
      RECT -19.800 -18.435 59.410 -18.105 ;
      RECT -19.800 -18.105 -19.470 33.585 ;
      RECT 59.080 -18.105 59.410 33.585 ;
      RECT -19.800 33.585 59.410 33.915 ;
      RECT -20.990 -19.625 60.600 -19.295 ;
      RECT -20.990 -19.295 -20.660 34.775 ;
      RECT 60.270 -19.295 60.600 34.775 ;
      RECT -20.990 34.775 60.600 35.105 ;
      RECT 35.345 15.635 42.125 15.805 ;
      RECT 22.805 16.160 22.975 22.405 ;
      RECT 25.480 16.160 25.650 22.405 ;
      RECT 29.945 16.160 30.115 22.405 ;
      RECT 32.620 16.160 32.790 22.405 ;
      RECT 37.085 16.160 37.255 22.405 ;
      RECT 39.760 16.160 39.930 22.405 ;
      RECT 44.225 16.160 44.395 22.405 ;
      RECT 46.900 16.160 47.070 22.405 ;
      RECT 51.365 16.160 51.535 22.405 ;
      RECT 20.120 16.635 20.290 22.665 ;
      RECT 24.585 16.635 24.755 22.665 ;
      RECT 27.260 16.635 27.430 22.665 ;
      RECT 31.725 16.635 31.895 22.665 ;
      RECT 34.400 16.635 34.570 22.665 ;
      RECT 38.865 16.635 39.035 22.665 ;
      RECT 41.540 16.635 41.710 22.665 ;
      RECT 46.005 16.635 46.175 22.665 ;
      RECT 48.680 16.635 48.850 22.665 ;
      RECT 53.145 16.635 53.315 22.665 ;
      RECT 35.300 31.355 42.170 31.525 ;
      RECT 49.125 22.830 49.295 23.160 ;
      RECT 43.315 24.990 43.485 25.320 ;
      RECT 41.540 22.910 41.710 26.125 ;
      RECT 48.680 22.910 48.850 26.125 ;
      RECT 42.870 25.070 43.040 26.185 ;
      RECT 41.110 23.415 41.280 26.415 ;
      RECT 42.440 25.515 42.610 26.415 ;
      RECT 48.250 23.415 48.420 26.415 ;
      RECT 41.110 26.645 41.280 27.845 ;
      RECT 42.440 27.325 42.610 27.845 ;
      RECT 48.250 26.645 48.420 27.845 ;
      RECT 41.540 26.835 41.710 28.250 ;
      RECT 42.870 27.515 43.040 28.250 ;
      RECT 48.680 26.835 48.850 28.250 ;
      RECT 41.985 28.000 42.155 28.330 ;
      RECT 43.315 28.000 43.485 28.330 ;
      RECT 49.125 28.000 49.295 28.330 ;
      RECT 41.540 28.495 41.710 30.655 ;
      RECT 46.005 28.495 46.175 30.655 ;
      RECT 48.680 28.495 48.850 30.655 ;
      RECT 53.145 28.495 53.315 30.655 ;
      RECT 44.225 28.625 44.395 31.000 ;
      RECT 46.900 28.625 47.070 31.000 ;
      RECT 51.365 28.625 51.535 31.000 ;
      RECT 43.780 30.750 43.950 31.080 ;
      RECT 46.455 30.750 46.625 31.080 ;
      RECT 50.920 30.750 51.090 31.080 ;
      RECT 41.985 22.830 42.155 23.160 ;
      RECT 42.440 31.355 49.310 31.525 ;
      RECT 49.580 31.355 56.450 31.525 ;
      RECT 36.175 24.990 36.345 25.320 ;
      RECT 28.160 25.515 28.330 26.415 ;
      RECT 20.565 28.000 20.735 28.330 ;
      RECT 29.035 28.000 29.205 28.330 ;
      RECT 34.845 28.000 35.015 28.330 ;
      RECT 36.175 28.000 36.345 28.330 ;
      RECT 33.970 23.415 34.140 26.415 ;
      RECT 35.300 25.515 35.470 26.415 ;
      RECT 20.565 22.830 20.735 23.160 ;
      RECT 20.120 28.495 20.290 30.655 ;
      RECT 24.585 28.495 24.755 30.655 ;
      RECT 27.260 28.495 27.430 30.655 ;
      RECT 31.725 28.495 31.895 30.655 ;
      RECT 34.400 28.495 34.570 30.655 ;
      RECT 38.865 28.495 39.035 30.655 ;
      RECT 20.120 22.910 20.290 26.125 ;
      RECT 34.400 22.910 34.570 26.125 ;
      RECT 28.160 27.325 28.330 27.845 ;
      RECT 33.970 26.645 34.140 27.845 ;
      RECT 22.805 28.625 22.975 31.000 ;
      RECT 25.480 28.625 25.650 31.000 ;
      RECT 29.945 28.625 30.115 31.000 ;
      RECT 32.620 28.625 32.790 31.000 ;
      RECT 37.085 28.625 37.255 31.000 ;
      RECT 39.760 28.625 39.930 31.000 ;
      RECT 35.300 27.325 35.470 27.845 ;
      RECT 34.845 22.830 35.015 23.160 ;
      RECT 29.035 24.990 29.205 25.320 ;
      RECT 22.360 30.750 22.530 31.080 ;
      RECT 25.035 30.750 25.205 31.080 ;
      RECT 29.500 30.750 29.670 31.080 ;
      RECT 32.175 30.750 32.345 31.080 ;
      RECT 36.640 30.750 36.810 31.080 ;
      RECT 39.315 30.750 39.485 31.080 ;
      RECT 28.590 25.070 28.760 26.185 ;
      RECT 20.120 26.835 20.290 28.250 ;
      RECT 28.590 27.515 28.760 28.250 ;
      RECT 21.020 31.355 27.890 31.525 ;
      RECT 28.160 31.355 35.030 31.525 ;
      RECT 34.400 26.835 34.570 28.250 ;
      RECT 35.730 27.515 35.900 28.250 ;
      RECT 35.730 25.070 35.900 26.185 ;
      RECT 28.205 15.635 34.985 15.805 ;
      RECT 30.400 8.775 30.570 14.805 ;
      RECT 22.360 16.080 22.530 16.410 ;
      RECT 25.035 16.080 25.205 16.410 ;
      RECT 29.500 16.080 29.670 16.410 ;
      RECT 32.175 16.080 32.345 16.410 ;
      RECT 36.640 16.080 36.810 16.410 ;
      RECT 39.315 16.080 39.485 16.410 ;
      RECT 33.075 8.775 33.245 14.805 ;
      RECT 37.540 8.775 37.710 14.805 ;
      RECT 21.480 9.035 21.650 15.280 ;
      RECT 24.155 9.035 24.325 15.280 ;
      RECT 28.620 9.035 28.790 15.280 ;
      RECT 31.295 9.035 31.465 15.280 ;
      RECT 35.760 9.035 35.930 15.280 ;
      RECT 38.435 9.035 38.605 15.280 ;
      RECT 21.035 15.030 21.205 15.360 ;
      RECT 28.175 8.280 28.345 8.610 ;
      RECT 23.710 15.030 23.880 15.360 ;
      RECT 28.175 15.030 28.345 15.360 ;
      RECT 30.850 15.030 31.020 15.360 ;
      RECT 35.315 15.030 35.485 15.360 ;
      RECT 37.990 15.030 38.160 15.360 ;
      RECT 21.035 8.280 21.205 8.610 ;
      RECT 35.315 8.280 35.485 8.610 ;
      RECT 21.065 15.635 27.845 15.805 ;
      RECT 23.260 8.775 23.430 14.805 ;
      RECT 25.935 8.775 26.105 14.805 ;
      RECT 44.680 8.775 44.850 14.805 ;
      RECT 42.900 9.035 43.070 15.280 ;
      RECT 45.575 9.035 45.745 15.280 ;
      RECT 42.455 15.030 42.625 15.360 ;
      RECT 45.130 15.030 45.300 15.360 ;
      RECT 49.595 15.030 49.765 15.360 ;
      RECT 43.780 16.080 43.950 16.410 ;
      RECT 46.455 16.080 46.625 16.410 ;
      RECT 42.455 8.280 42.625 8.610 ;
      RECT 50.920 16.080 51.090 16.410 ;
      RECT 50.040 9.035 50.210 15.280 ;
      RECT 47.355 8.775 47.525 14.805 ;
      RECT 51.820 8.775 51.990 14.805 ;
      RECT 40.215 8.775 40.385 14.805 ;
      RECT 42.485 15.635 49.265 15.805 ;
      RECT 49.625 15.635 56.405 15.805 ;
      RECT -3.080 16.160 -2.910 22.405 ;
      RECT 1.385 16.160 1.555 22.405 ;
      RECT 4.060 16.160 4.230 22.405 ;
      RECT 8.525 16.160 8.695 22.405 ;
      RECT 11.200 16.160 11.370 22.405 ;
      RECT 15.665 16.160 15.835 22.405 ;
      RECT 18.340 16.160 18.510 22.405 ;
      RECT -1.300 16.635 -1.130 22.665 ;
      RECT 3.165 16.635 3.335 22.665 ;
      RECT 5.840 16.635 6.010 22.665 ;
      RECT 10.305 16.635 10.475 22.665 ;
      RECT 12.980 16.635 13.150 22.665 ;
      RECT 17.445 16.635 17.615 22.665 ;
      RECT 5.410 26.645 5.580 27.845 ;
      RECT 6.740 27.325 6.910 27.845 ;
      RECT 0.030 27.515 0.200 28.250 ;
      RECT 5.840 26.835 6.010 28.250 ;
      RECT 7.170 27.515 7.340 28.250 ;
      RECT 12.980 26.835 13.150 28.250 ;
      RECT 14.310 27.515 14.480 28.250 ;
      RECT 0.475 28.000 0.645 28.330 ;
      RECT 6.285 28.000 6.455 28.330 ;
      RECT 7.615 28.000 7.785 28.330 ;
      RECT 13.425 28.000 13.595 28.330 ;
      RECT 14.755 28.000 14.925 28.330 ;
      RECT 12.550 26.645 12.720 27.845 ;
      RECT 13.880 27.325 14.050 27.845 ;
      RECT 12.550 23.415 12.720 26.415 ;
      RECT 13.880 25.515 14.050 26.415 ;
      RECT 6.740 25.515 6.910 26.415 ;
      RECT -0.400 27.325 -0.230 27.845 ;
      RECT 3.165 28.495 3.335 30.655 ;
      RECT 5.840 28.495 6.010 30.655 ;
      RECT 10.305 28.495 10.475 30.655 ;
      RECT 12.980 28.495 13.150 30.655 ;
      RECT 17.445 28.495 17.615 30.655 ;
      RECT 1.385 28.625 1.555 31.000 ;
      RECT 4.060 28.625 4.230 31.000 ;
      RECT 8.525 28.625 8.695 31.000 ;
      RECT 11.200 28.625 11.370 31.000 ;
      RECT 15.665 28.625 15.835 31.000 ;
      RECT 18.340 28.625 18.510 31.000 ;
      RECT 6.285 22.830 6.455 23.160 ;
      RECT 13.425 22.830 13.595 23.160 ;
      RECT 0.475 24.990 0.645 25.320 ;
      RECT 7.615 24.990 7.785 25.320 ;
      RECT 14.755 24.990 14.925 25.320 ;
      RECT 0.940 30.750 1.110 31.080 ;
      RECT 3.615 30.750 3.785 31.080 ;
      RECT 8.080 30.750 8.250 31.080 ;
      RECT 10.755 30.750 10.925 31.080 ;
      RECT 15.220 30.750 15.390 31.080 ;
      RECT 17.895 30.750 18.065 31.080 ;
      RECT 5.840 22.910 6.010 26.125 ;
      RECT 12.980 22.910 13.150 26.125 ;
      RECT -0.400 31.355 6.470 31.525 ;
      RECT 6.740 31.355 13.610 31.525 ;
      RECT 0.030 25.070 0.200 26.185 ;
      RECT 7.170 25.070 7.340 26.185 ;
      RECT 14.310 25.070 14.480 26.185 ;
      RECT -0.400 25.515 -0.230 26.415 ;
      RECT 5.410 23.415 5.580 26.415 ;
      RECT -14.680 31.355 -7.810 31.525 ;
      RECT -7.540 31.355 -0.670 31.525 ;
      RECT -9.300 29.885 -9.130 31.000 ;
      RECT -8.440 29.885 -8.270 31.000 ;
      RECT -3.080 28.625 -2.910 31.000 ;
      RECT -1.300 28.495 -1.130 30.655 ;
      RECT -7.995 30.750 -7.825 31.080 ;
      RECT -3.525 30.750 -3.355 31.080 ;
      RECT -8.870 29.655 -8.700 30.555 ;
      RECT -4.850 15.030 -4.680 15.360 ;
      RECT -4.405 9.035 -4.235 15.280 ;
      RECT -8.870 16.515 -8.700 18.345 ;
      RECT -9.300 16.160 -9.130 18.205 ;
      RECT -7.995 16.080 -7.825 16.410 ;
      RECT -3.525 16.080 -3.355 16.410 ;
      RECT -14.635 15.635 -7.855 15.805 ;
      RECT -7.495 15.635 -0.715 15.805 ;
      RECT -2.625 8.775 -2.455 14.805 ;
      RECT -8.440 16.160 -8.270 18.205 ;
      RECT 1.840 8.775 2.010 14.805 ;
      RECT 4.515 8.775 4.685 14.805 ;
      RECT 16.570 15.030 16.740 15.360 ;
      RECT 16.120 8.775 16.290 14.805 ;
      RECT 9.430 15.030 9.600 15.360 ;
      RECT 13.895 15.030 14.065 15.360 ;
      RECT 0.060 9.035 0.230 15.280 ;
      RECT 18.795 8.775 18.965 14.805 ;
      RECT 8.080 16.080 8.250 16.410 ;
      RECT 10.755 16.080 10.925 16.410 ;
      RECT 15.220 16.080 15.390 16.410 ;
      RECT 2.735 9.035 2.905 15.280 ;
      RECT 7.200 9.035 7.370 15.280 ;
      RECT 17.895 16.080 18.065 16.410 ;
      RECT 8.980 8.775 9.150 14.805 ;
      RECT 11.655 8.775 11.825 14.805 ;
      RECT 9.875 9.035 10.045 15.280 ;
      RECT 14.340 9.035 14.510 15.280 ;
      RECT -0.355 15.635 6.425 15.805 ;
      RECT 6.785 15.635 13.565 15.805 ;
      RECT 6.755 8.280 6.925 8.610 ;
      RECT 0.940 16.080 1.110 16.410 ;
      RECT 3.615 16.080 3.785 16.410 ;
      RECT 13.895 8.280 14.065 8.610 ;
      RECT -0.385 15.030 -0.215 15.360 ;
      RECT 2.290 15.030 2.460 15.360 ;
      RECT 6.755 15.030 6.925 15.360 ;
      RECT -0.385 8.280 -0.215 8.610 ;
      RECT 17.015 9.035 17.185 15.280 ;
      RECT -10.700 -15.020 -10.530 -14.460 ;
      RECT 5.870 3.190 6.040 3.925 ;
      RECT 13.010 3.190 13.180 3.925 ;
      RECT 6.300 3.595 6.470 4.115 ;
      RECT 13.440 3.595 13.610 4.115 ;
      RECT 0.060 3.190 0.230 4.605 ;
      RECT 7.200 3.190 7.370 4.605 ;
      RECT 14.340 3.190 14.510 4.605 ;
      RECT 0.490 3.595 0.660 4.795 ;
      RECT 7.630 3.595 7.800 4.795 ;
      RECT 14.770 3.595 14.940 4.795 ;
      RECT 6.300 5.025 6.470 5.925 ;
      RECT 13.440 5.025 13.610 5.925 ;
      RECT 5.870 5.255 6.040 6.370 ;
      RECT 13.010 5.255 13.180 6.370 ;
      RECT 5.425 6.120 5.595 6.450 ;
      RECT 12.565 6.120 12.735 6.450 ;
      RECT -1.335 -12.240 -1.165 -11.910 ;
      RECT 1.340 -12.240 1.510 -11.910 ;
      RECT 4.015 -12.240 4.185 -11.910 ;
      RECT 6.690 -12.240 6.860 -11.910 ;
      RECT 9.365 -12.240 9.535 -11.910 ;
      RECT 12.040 -12.240 12.210 -11.910 ;
      RECT 14.715 -12.240 14.885 -11.910 ;
      RECT -8.030 -15.250 -7.860 -9.220 ;
      RECT -3.580 -15.250 -3.410 -9.220 ;
      RECT -0.890 -12.160 -0.720 -8.945 ;
      RECT 1.785 -12.160 1.955 -8.945 ;
      RECT 4.460 -12.160 4.630 -8.945 ;
      RECT 7.135 -12.160 7.305 -8.945 ;
      RECT 9.810 -12.160 9.980 -8.945 ;
      RECT 12.485 -12.160 12.655 -8.945 ;
      RECT 15.160 -12.160 15.330 -8.945 ;
      RECT -9.810 -14.990 -9.640 -8.745 ;
      RECT -6.250 -14.990 -6.080 -8.745 ;
      RECT -5.360 -14.990 -5.190 -8.745 ;
      RECT -1.800 -14.990 -1.630 -8.745 ;
      RECT -10.255 -8.995 -10.085 -8.665 ;
      RECT -5.805 -8.995 -5.635 -8.665 ;
      RECT 0.890 -11.655 1.060 -8.655 ;
      RECT 3.565 -11.655 3.735 -8.655 ;
      RECT 6.240 -11.655 6.410 -8.655 ;
      RECT 8.915 -11.655 9.085 -8.655 ;
      RECT 11.590 -11.655 11.760 -8.655 ;
      RECT 14.265 -11.655 14.435 -8.655 ;
      RECT 16.940 -11.655 17.110 -8.655 ;
      RECT -10.255 -7.260 -10.085 -6.930 ;
      RECT 19.510 -7.260 19.680 -6.930 ;
      RECT -10.700 -6.965 -10.530 -6.445 ;
      RECT -3.580 -6.965 -3.410 -6.405 ;
      RECT -16.980 -6.775 -16.810 -6.040 ;
      RECT -17.425 -6.290 -17.255 -5.960 ;
      RECT -5.360 -6.735 -5.190 -5.960 ;
      RECT -5.805 -6.210 -5.635 -5.880 ;
      RECT -9.810 -7.180 -9.640 -4.805 ;
      RECT -6.250 -7.180 -6.080 -4.805 ;
      RECT -8.030 -6.835 -7.860 -4.675 ;
      RECT 13.335 -6.965 13.505 -4.455 ;
      RECT 11.055 -6.825 11.225 -4.100 ;
      RECT 15.615 -6.825 15.785 -4.100 ;
      RECT 16.060 -4.350 16.230 -4.020 ;
      RECT 16.505 -7.180 16.675 -1.305 ;
      RECT 19.065 -7.180 19.235 -1.305 ;
      RECT 17.785 -6.735 17.955 -1.075 ;
      RECT -16.425 -15.545 -16.255 -15.215 ;
      RECT -7.540 -0.085 -0.670 0.085 ;
      RECT -0.400 -0.085 6.470 0.085 ;
      RECT 6.740 -0.085 13.610 0.085 ;
      RECT -15.980 -15.465 -15.810 -14.690 ;
      RECT -4.850 0.360 -4.680 0.690 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 2.290 0.360 2.460 0.690 ;
      RECT 6.755 0.360 6.925 0.690 ;
      RECT 9.430 0.360 9.600 0.690 ;
      RECT 13.895 0.360 14.065 0.690 ;
      RECT 16.570 0.360 16.740 0.690 ;
      RECT -4.405 0.440 -4.235 2.815 ;
      RECT 0.060 0.440 0.230 2.815 ;
      RECT 2.735 0.440 2.905 2.815 ;
      RECT 7.200 0.440 7.370 2.815 ;
      RECT 9.875 0.440 10.045 2.815 ;
      RECT 14.340 0.440 14.510 2.815 ;
      RECT 17.015 0.440 17.185 2.815 ;
      RECT -2.625 0.785 -2.455 2.945 ;
      RECT 1.840 0.785 2.010 2.945 ;
      RECT 4.515 0.785 4.685 2.945 ;
      RECT 8.980 0.785 9.150 2.945 ;
      RECT 11.655 0.785 11.825 2.945 ;
      RECT 16.120 0.785 16.290 2.945 ;
      RECT 18.795 0.785 18.965 2.945 ;
      RECT -0.385 3.110 -0.215 3.440 ;
      RECT 5.425 3.110 5.595 3.440 ;
      RECT 6.755 3.110 6.925 3.440 ;
      RECT 12.565 3.110 12.735 3.440 ;
      RECT 13.895 3.110 14.065 3.440 ;
      RECT 33.075 0.785 33.245 2.945 ;
      RECT 37.540 0.785 37.710 2.945 ;
      RECT 40.215 0.785 40.385 2.945 ;
      RECT 44.680 0.785 44.850 2.945 ;
      RECT 47.355 0.785 47.525 2.945 ;
      RECT 51.820 0.785 51.990 2.945 ;
      RECT 23.865 -15.060 24.035 -14.325 ;
      RECT 24.310 -14.575 24.480 -14.245 ;
      RECT 22.140 -6.290 22.310 -5.960 ;
      RECT 21.035 0.360 21.205 0.690 ;
      RECT 23.710 0.360 23.880 0.690 ;
      RECT 28.175 0.360 28.345 0.690 ;
      RECT 21.035 3.110 21.205 3.440 ;
      RECT 26.845 3.110 27.015 3.440 ;
      RECT 28.175 3.110 28.345 3.440 ;
      RECT 33.985 3.110 34.155 3.440 ;
      RECT 35.315 3.110 35.485 3.440 ;
      RECT 41.125 3.110 41.295 3.440 ;
      RECT 42.455 3.110 42.625 3.440 ;
      RECT 48.265 3.110 48.435 3.440 ;
      RECT 30.850 0.360 31.020 0.690 ;
      RECT 35.315 0.360 35.485 0.690 ;
      RECT 20.150 3.190 20.320 3.925 ;
      RECT 27.290 3.190 27.460 3.925 ;
      RECT 34.430 3.190 34.600 3.925 ;
      RECT 41.570 3.190 41.740 3.925 ;
      RECT 48.710 3.190 48.880 3.925 ;
      RECT 37.990 0.360 38.160 0.690 ;
      RECT 42.455 0.360 42.625 0.690 ;
      RECT 20.580 3.595 20.750 4.115 ;
      RECT 27.720 3.595 27.890 4.115 ;
      RECT 34.860 3.595 35.030 4.115 ;
      RECT 42.000 3.595 42.170 4.115 ;
      RECT 49.140 3.595 49.310 4.115 ;
      RECT 45.130 0.360 45.300 0.690 ;
      RECT 49.595 0.360 49.765 0.690 ;
      RECT 24.310 -6.290 24.480 -5.960 ;
      RECT 21.480 3.190 21.650 4.605 ;
      RECT 28.620 3.190 28.790 4.605 ;
      RECT 35.760 3.190 35.930 4.605 ;
      RECT 42.900 3.190 43.070 4.605 ;
      RECT 22.585 -15.250 22.755 -14.730 ;
      RECT 19.970 -15.545 20.140 -15.215 ;
      RECT 20.415 -6.965 20.585 -6.445 ;
      RECT 21.910 3.595 22.080 4.795 ;
      RECT 29.050 3.595 29.220 4.795 ;
      RECT 36.190 3.595 36.360 4.795 ;
      RECT 43.330 3.595 43.500 4.795 ;
      RECT 22.585 -6.965 22.755 -6.445 ;
      RECT 21.020 -0.085 27.890 0.085 ;
      RECT 20.580 5.025 20.750 5.925 ;
      RECT 27.720 5.025 27.890 5.925 ;
      RECT 34.860 5.025 35.030 5.925 ;
      RECT 42.000 5.025 42.170 5.925 ;
      RECT 49.140 5.025 49.310 5.925 ;
      RECT 28.160 -0.085 35.030 0.085 ;
      RECT 21.480 0.440 21.650 2.815 ;
      RECT 20.150 5.255 20.320 6.370 ;
      RECT 27.290 5.255 27.460 6.370 ;
      RECT 34.430 5.255 34.600 6.370 ;
      RECT 41.570 5.255 41.740 6.370 ;
      RECT 48.710 5.255 48.880 6.370 ;
      RECT 24.155 0.440 24.325 2.815 ;
      RECT 28.620 0.440 28.790 2.815 ;
      RECT 31.295 0.440 31.465 2.815 ;
      RECT 26.845 6.120 27.015 6.450 ;
      RECT 33.985 6.120 34.155 6.450 ;
      RECT 41.125 6.120 41.295 6.450 ;
      RECT 48.265 6.120 48.435 6.450 ;
      RECT 35.760 0.440 35.930 2.815 ;
      RECT 38.435 0.440 38.605 2.815 ;
      RECT 42.900 0.440 43.070 2.815 ;
      RECT 45.575 0.440 45.745 2.815 ;
      RECT 50.040 0.440 50.210 2.815 ;
      RECT 35.300 -0.085 42.170 0.085 ;
      RECT 42.440 -0.085 49.310 0.085 ;
      RECT 49.580 -0.085 56.450 0.085 ;
      RECT 21.695 -15.060 21.865 -14.540 ;
      RECT 20.415 -15.465 20.585 -14.730 ;
      RECT 21.695 -6.775 21.865 -6.040 ;
      RECT 23.865 -6.775 24.035 -6.040 ;
      RECT 23.260 0.785 23.430 2.945 ;
      RECT 25.935 0.785 26.105 2.945 ;
      RECT 30.400 0.785 30.570 2.945 ;
    LAYER met1 ;
      RECT -17.595 -16.145 24.710 -15.665 ;
      RECT 13.275 -7.240 19.295 -6.950 ;
      RECT 14.280 2.715 19.025 3.420 ;
      RECT 14.710 4.565 19.950 5.255 ;
      RECT -0.460 3.130 -0.140 8.590 ;
      RECT 6.680 3.130 7.000 8.590 ;
      RECT 13.820 3.130 14.140 8.590 ;
      RECT 20.960 3.130 21.280 8.590 ;
      RECT 28.100 3.130 28.420 8.590 ;
      RECT 35.240 3.130 35.560 8.590 ;
      RECT 42.380 3.130 42.700 8.590 ;
      RECT 14.280 8.300 19.025 9.005 ;
      RECT 14.680 26.185 19.920 26.875 ;
      RECT 28.560 8.300 33.305 9.005 ;
      RECT 35.700 8.300 40.445 9.005 ;
      RECT 42.840 8.300 47.585 9.005 ;
      RECT 25.890 8.700 26.150 8.715 ;
      RECT 25.875 8.715 26.165 9.005 ;
      RECT 25.890 9.005 26.150 9.020 ;
      RECT 16.495 15.050 16.815 15.340 ;
      RECT 20.960 15.050 21.280 15.340 ;
      RECT 23.635 15.050 23.955 15.340 ;
      RECT 28.100 15.050 28.420 15.340 ;
      RECT 30.775 15.050 31.095 15.340 ;
      RECT 35.240 15.050 35.560 15.340 ;
      RECT 37.915 15.050 38.235 15.340 ;
      RECT 42.380 15.050 42.700 15.340 ;
      RECT 45.055 15.050 45.375 15.340 ;
      RECT 17.820 16.100 18.140 16.390 ;
      RECT 22.285 16.100 22.605 16.390 ;
      RECT 24.960 16.100 25.280 16.390 ;
      RECT 29.425 16.100 29.745 16.390 ;
      RECT 32.100 16.100 32.420 16.390 ;
      RECT 36.565 16.100 36.885 16.390 ;
      RECT 39.240 16.100 39.560 16.390 ;
      RECT 43.705 16.100 44.025 16.390 ;
      RECT 46.380 16.100 46.700 16.390 ;
      RECT 24.540 22.420 24.800 22.435 ;
      RECT 24.525 22.435 24.815 22.725 ;
      RECT 24.540 22.725 24.800 22.740 ;
      RECT 27.215 22.420 27.475 22.435 ;
      RECT 27.200 22.435 27.490 22.725 ;
      RECT 27.215 22.725 27.475 22.740 ;
      RECT 17.385 22.435 20.350 23.140 ;
      RECT 31.665 22.435 34.630 23.140 ;
      RECT 38.805 22.435 41.770 23.140 ;
      RECT 45.945 22.435 48.910 23.140 ;
      RECT 28.100 26.185 28.390 27.555 ;
      RECT 35.240 26.185 35.530 27.555 ;
      RECT 42.380 26.185 42.670 27.555 ;
      RECT 21.420 8.300 23.490 9.005 ;
      RECT 20.490 22.850 20.810 28.310 ;
      RECT 28.960 25.010 29.280 26.185 ;
      RECT 28.960 26.185 34.200 26.875 ;
      RECT 28.960 26.875 29.280 28.310 ;
      RECT 34.770 22.850 35.090 28.310 ;
      RECT 36.100 25.010 36.420 26.185 ;
      RECT 36.100 26.185 41.340 26.875 ;
      RECT 36.100 26.875 36.420 28.310 ;
      RECT 41.910 22.850 42.230 28.310 ;
      RECT 43.240 25.010 43.560 26.185 ;
      RECT 43.240 26.185 48.480 26.875 ;
      RECT 43.240 26.875 43.560 28.310 ;
      RECT 49.050 22.850 49.370 28.310 ;
      RECT 17.385 28.020 20.350 28.725 ;
      RECT 31.665 28.020 34.630 28.725 ;
      RECT 38.805 28.020 41.770 28.725 ;
      RECT 45.945 28.020 48.910 28.725 ;
      RECT 24.540 28.420 24.800 28.435 ;
      RECT 24.525 28.435 24.815 28.725 ;
      RECT 24.540 28.725 24.800 28.740 ;
      RECT 27.215 28.420 27.475 28.435 ;
      RECT 27.200 28.435 27.490 28.725 ;
      RECT 27.215 28.725 27.475 28.740 ;
      RECT 17.820 30.770 18.140 31.060 ;
      RECT 22.285 30.770 22.605 31.060 ;
      RECT 24.960 30.770 25.280 31.060 ;
      RECT 29.425 30.770 29.745 31.060 ;
      RECT 32.100 30.770 32.420 31.060 ;
      RECT 36.565 30.770 36.885 31.060 ;
      RECT 39.240 30.770 39.560 31.060 ;
      RECT 43.705 30.770 44.025 31.060 ;
      RECT 46.380 30.770 46.700 31.060 ;
      RECT 14.680 25.010 15.000 26.185 ;
      RECT 14.680 26.875 15.000 28.310 ;
      RECT 8.005 16.100 8.325 16.390 ;
      RECT 10.680 16.100 11.000 16.390 ;
      RECT 3.105 22.435 6.070 23.140 ;
      RECT 10.245 22.435 13.210 23.140 ;
      RECT 15.145 16.100 15.465 16.390 ;
      RECT 3.105 28.020 6.070 28.725 ;
      RECT 10.245 28.020 13.210 28.725 ;
      RECT -0.460 15.050 -0.140 15.340 ;
      RECT 2.215 15.050 2.535 15.340 ;
      RECT 6.680 15.050 7.000 15.340 ;
      RECT 6.680 26.185 6.970 27.555 ;
      RECT 13.820 26.185 14.110 27.555 ;
      RECT 9.355 15.050 9.675 15.340 ;
      RECT -8.070 16.100 -7.750 26.185 ;
      RECT -8.070 26.185 -0.170 27.555 ;
      RECT -8.070 27.555 -7.750 31.060 ;
      RECT 0.865 30.770 1.185 31.060 ;
      RECT 3.540 30.770 3.860 31.060 ;
      RECT 8.005 30.770 8.325 31.060 ;
      RECT 10.680 30.770 11.000 31.060 ;
      RECT 15.145 30.770 15.465 31.060 ;
      RECT 13.820 15.050 14.140 15.340 ;
      RECT 0.000 8.300 4.745 9.005 ;
      RECT 0.400 25.010 0.720 26.185 ;
      RECT 0.400 26.185 5.640 26.875 ;
      RECT 0.400 26.875 0.720 28.310 ;
      RECT 6.210 22.850 6.530 28.310 ;
      RECT 7.540 25.010 7.860 26.185 ;
      RECT 7.540 26.185 12.780 26.875 ;
      RECT 7.540 26.875 7.860 28.310 ;
      RECT 13.350 22.850 13.670 28.310 ;
      RECT 7.140 8.300 11.885 9.005 ;
      RECT 0.865 16.100 1.185 16.390 ;
      RECT 3.540 16.100 3.860 16.390 ;
      RECT 12.425 -15.665 12.715 -11.930 ;
      RECT 14.640 -12.220 15.390 -11.930 ;
      RECT -16.040 -15.665 -15.750 -15.235 ;
      RECT 13.275 -6.950 13.565 -6.735 ;
      RECT -0.950 -15.665 -0.660 -12.220 ;
      RECT 15.100 -15.665 15.390 -12.220 ;
      RECT -1.410 -12.220 -0.660 -11.930 ;
      RECT 1.725 -15.665 2.015 -11.930 ;
      RECT 4.400 -15.665 4.690 -11.930 ;
      RECT 7.075 -15.665 7.365 -11.930 ;
      RECT 9.750 -15.665 10.040 -11.930 ;
      RECT 6.680 0.380 7.000 0.670 ;
      RECT 9.355 0.380 9.675 0.670 ;
      RECT 13.820 0.380 14.140 0.670 ;
      RECT 0.000 2.715 4.745 3.420 ;
      RECT 7.140 2.715 11.885 3.420 ;
      RECT 1.295 -13.035 1.555 -12.220 ;
      RECT 1.265 -12.220 1.585 -11.930 ;
      RECT 6.240 3.885 6.530 5.255 ;
      RECT 13.380 3.885 13.670 5.255 ;
      RECT 5.350 3.130 5.670 4.565 ;
      RECT 0.430 4.565 5.670 5.255 ;
      RECT 5.350 5.255 5.670 6.430 ;
      RECT 12.490 3.130 12.810 4.565 ;
      RECT 7.570 4.565 12.810 5.255 ;
      RECT 12.490 5.255 12.810 6.430 ;
      RECT 3.970 -13.035 4.230 -12.220 ;
      RECT 3.940 -12.220 4.260 -11.930 ;
      RECT 6.645 -13.035 6.905 -12.220 ;
      RECT 6.615 -12.220 6.935 -11.930 ;
      RECT 9.320 -13.035 9.580 -12.220 ;
      RECT 9.290 -12.220 9.610 -11.930 ;
      RECT 11.995 -13.035 12.255 -12.220 ;
      RECT 11.965 -12.220 12.285 -11.930 ;
      RECT -8.075 -15.325 -7.815 -15.310 ;
      RECT -8.090 -15.310 -7.800 -15.020 ;
      RECT -8.075 -15.020 -7.815 -15.005 ;
      RECT -10.330 -8.975 -10.010 -8.685 ;
      RECT -5.880 -8.975 -5.560 -8.685 ;
      RECT -5.420 -8.975 -1.570 -8.685 ;
      RECT 0.830 -8.885 1.120 -8.595 ;
      RECT 0.845 -8.595 1.105 -8.180 ;
      RECT -16.500 -15.525 -16.180 -14.690 ;
      RECT -16.500 -14.690 -10.470 -14.400 ;
      RECT -16.500 -14.400 -16.180 -8.115 ;
      RECT -16.500 -8.115 -3.335 -7.825 ;
      RECT -9.870 -8.975 -6.020 -8.685 ;
      RECT -6.310 -8.685 -6.020 -8.545 ;
      RECT -6.310 -8.545 -0.660 -8.255 ;
      RECT -0.950 -8.255 -0.660 -8.070 ;
      RECT -0.965 -8.070 -0.645 -7.810 ;
      RECT 3.505 -8.885 3.795 -8.595 ;
      RECT 3.520 -8.595 3.780 -7.780 ;
      RECT 6.180 -8.885 6.470 -8.595 ;
      RECT 6.195 -8.595 6.455 -7.780 ;
      RECT 11.530 -8.885 11.820 -8.595 ;
      RECT 11.545 -8.595 11.805 -7.780 ;
      RECT 14.205 -8.885 14.495 -8.595 ;
      RECT 14.220 -8.595 14.480 -7.780 ;
      RECT 8.855 -8.885 9.145 -8.595 ;
      RECT 8.870 -8.595 9.130 -7.380 ;
      RECT -9.870 -7.240 -6.020 -6.950 ;
      RECT -3.625 -15.325 -3.365 -15.310 ;
      RECT -3.640 -15.310 -3.350 -15.020 ;
      RECT -3.625 -15.020 -3.365 -15.005 ;
      RECT -3.625 -7.040 -3.365 -7.025 ;
      RECT -3.640 -7.025 -3.350 -6.735 ;
      RECT -3.625 -6.735 -3.365 -6.720 ;
      RECT -17.500 -7.685 -1.105 -7.670 ;
      RECT -17.500 -7.670 -1.090 -7.410 ;
      RECT -17.500 -7.410 -1.105 -7.395 ;
      RECT -17.500 -7.395 -17.180 -7.240 ;
      RECT -17.500 -7.240 -10.010 -6.950 ;
      RECT -10.760 -6.950 -10.470 -6.735 ;
      RECT -17.500 -6.950 -17.180 -5.980 ;
      RECT -5.880 -6.190 -5.560 -5.900 ;
      RECT -8.075 -4.920 -7.815 -4.905 ;
      RECT -8.090 -4.905 -7.800 -4.615 ;
      RECT -8.075 -4.615 -7.815 -4.600 ;
      RECT -0.460 0.380 -0.140 0.670 ;
      RECT 2.215 0.380 2.535 0.670 ;
      RECT 19.630 5.255 19.950 6.430 ;
      RECT 19.630 3.130 19.950 4.565 ;
      RECT 20.355 -15.665 20.645 -15.235 ;
      RECT 28.560 2.715 33.305 3.420 ;
      RECT 35.700 2.715 40.445 3.420 ;
      RECT 42.840 2.715 47.585 3.420 ;
      RECT 24.235 -6.270 24.555 -5.980 ;
      RECT 17.310 -12.635 17.570 -8.180 ;
      RECT 20.520 3.885 20.810 5.255 ;
      RECT 27.660 3.885 27.950 5.255 ;
      RECT 34.800 3.885 35.090 5.255 ;
      RECT 41.940 3.885 42.230 5.255 ;
      RECT 49.080 3.885 49.370 5.255 ;
      RECT 21.635 -14.770 21.925 -14.555 ;
      RECT 21.635 -14.555 24.095 -14.265 ;
      RECT 15.985 -4.330 16.305 -4.040 ;
      RECT 17.740 -1.320 18.000 -1.305 ;
      RECT 17.725 -1.305 18.015 -1.015 ;
      RECT 17.740 -1.015 18.000 -1.000 ;
      RECT 26.770 3.130 27.090 4.565 ;
      RECT 21.850 4.565 27.090 5.255 ;
      RECT 26.770 5.255 27.090 6.430 ;
      RECT 33.910 3.130 34.230 4.565 ;
      RECT 28.990 4.565 34.230 5.255 ;
      RECT 33.910 5.255 34.230 6.430 ;
      RECT 41.050 3.130 41.370 4.565 ;
      RECT 36.130 4.565 41.370 5.255 ;
      RECT 41.050 5.255 41.370 6.430 ;
      RECT 48.190 3.130 48.510 4.565 ;
      RECT 43.270 4.565 48.510 5.255 ;
      RECT 48.190 5.255 48.510 6.430 ;
      RECT 24.235 -14.555 24.555 -14.265 ;
      RECT 19.895 -15.525 20.215 -15.235 ;
      RECT 22.540 -15.325 22.800 -15.310 ;
      RECT 22.525 -15.310 22.815 -15.020 ;
      RECT 22.540 -15.020 22.800 -15.005 ;
      RECT 20.370 -7.040 20.630 -7.025 ;
      RECT 20.355 -7.025 20.645 -6.735 ;
      RECT 20.370 -6.735 20.630 -6.720 ;
      RECT 22.540 -7.040 22.800 -7.025 ;
      RECT 22.525 -7.025 22.815 -6.735 ;
      RECT 22.540 -6.735 22.800 -6.720 ;
      RECT 16.495 0.380 16.815 0.670 ;
      RECT 20.960 0.380 21.280 0.670 ;
      RECT 23.635 0.380 23.955 0.670 ;
      RECT 28.100 0.380 28.420 0.670 ;
      RECT 30.775 0.380 31.095 0.670 ;
      RECT 35.240 0.380 35.560 0.670 ;
      RECT 37.915 0.380 38.235 0.670 ;
      RECT 42.380 0.380 42.700 0.670 ;
      RECT 45.055 0.380 45.375 0.670 ;
      RECT 25.890 2.700 26.150 2.715 ;
      RECT 25.875 2.715 26.165 3.005 ;
      RECT 25.890 3.005 26.150 3.020 ;
      RECT 19.435 -7.240 19.755 -6.810 ;
      RECT 17.280 -6.810 19.755 -6.520 ;
      RECT 16.880 -8.885 17.170 -8.595 ;
      RECT 16.895 -8.595 17.155 -8.180 ;
      RECT 22.065 -6.270 22.385 -5.980 ;
      RECT 21.420 2.715 23.490 3.420 ;
    LAYER met2 ;
      RECT -13.575 -16.045 -13.205 -15.765 ;
      RECT 19.925 -15.540 20.185 -14.595 ;
      RECT 19.915 -14.595 20.195 -14.225 ;
      RECT -1.410 -12.605 17.600 -12.345 ;
      RECT -1.410 -8.470 17.600 -8.210 ;
      RECT -10.300 -8.990 -10.040 -8.100 ;
      RECT -10.330 -8.100 -10.010 -7.840 ;
      RECT -5.850 -8.990 -5.590 -8.100 ;
      RECT -5.880 -8.100 -5.560 -7.840 ;
      RECT -1.410 -8.070 17.600 -7.810 ;
      RECT -1.410 -7.670 17.600 -7.410 ;
      RECT -3.655 -8.100 -3.335 -7.840 ;
      RECT -3.625 -7.840 -3.365 -7.610 ;
      RECT -3.635 -7.610 -3.355 -7.240 ;
      RECT -3.625 -7.240 -3.365 -6.720 ;
      RECT 20.360 -7.610 20.640 -7.240 ;
      RECT 20.370 -7.240 20.630 -6.720 ;
      RECT 22.540 -15.325 22.800 -6.255 ;
      RECT 22.065 -6.255 22.800 -5.995 ;
      RECT 24.265 -14.570 24.525 -5.775 ;
      RECT 24.255 -5.775 24.535 -5.405 ;
      RECT 16.015 -6.795 17.600 -6.535 ;
      RECT 16.015 -6.535 16.275 -4.025 ;
      RECT -9.870 -7.225 -9.550 -6.965 ;
      RECT -9.840 -6.965 -9.580 -1.350 ;
      RECT -9.850 -1.350 -9.570 -0.980 ;
      RECT -9.840 -0.980 -9.580 -0.350 ;
      RECT -5.420 -8.960 -5.100 -8.700 ;
      RECT -5.390 -8.700 -5.130 -0.720 ;
      RECT -5.400 -0.720 -5.120 -0.350 ;
      RECT 17.730 -14.595 18.010 -14.225 ;
      RECT -3.625 -15.325 -3.365 -13.005 ;
      RECT 17.740 -14.225 18.000 -13.005 ;
      RECT -3.625 -13.005 18.000 -12.745 ;
      RECT 17.740 -12.745 18.000 -0.735 ;
      RECT 17.730 -0.735 18.010 -0.365 ;
      RECT 17.740 -0.365 18.000 -0.350 ;
      RECT 25.880 2.675 26.160 3.045 ;
      RECT 21.580 2.880 21.860 3.250 ;
      RECT 5.350 4.780 7.000 5.040 ;
      RECT 12.490 4.780 14.140 5.040 ;
      RECT 19.630 4.780 21.280 5.040 ;
      RECT 26.770 4.780 28.420 5.040 ;
      RECT 33.910 4.780 35.560 5.040 ;
      RECT 41.050 4.780 42.700 5.040 ;
      RECT -0.485 4.770 -0.115 5.050 ;
      RECT 48.165 4.770 48.535 5.050 ;
      RECT 22.210 8.465 22.490 8.835 ;
      RECT 25.880 8.675 26.160 9.045 ;
      RECT -13.575 15.580 -13.205 15.860 ;
      RECT -0.535 15.065 56.985 15.080 ;
      RECT -0.535 15.080 56.995 15.325 ;
      RECT 56.715 15.325 56.995 15.450 ;
      RECT 56.725 15.450 56.985 16.115 ;
      RECT -0.535 16.115 56.985 16.375 ;
      RECT 24.530 22.395 24.810 22.765 ;
      RECT 27.205 22.395 27.485 22.765 ;
      RECT 6.210 26.400 7.860 26.660 ;
      RECT 13.350 26.400 15.000 26.660 ;
      RECT 20.490 26.400 29.280 26.660 ;
      RECT 34.770 26.400 36.420 26.660 ;
      RECT 41.910 26.400 43.560 26.660 ;
      RECT 0.375 26.390 0.745 26.670 ;
      RECT 49.025 26.390 49.395 26.670 ;
      RECT 24.530 28.395 24.810 28.765 ;
      RECT 27.205 28.395 27.485 28.765 ;
      RECT -8.075 -15.325 -7.815 -6.175 ;
      RECT -8.075 -6.175 -5.560 -5.915 ;
      RECT -8.075 -5.915 -7.815 -5.775 ;
      RECT -8.085 -5.775 -7.805 -5.405 ;
      RECT -8.075 -5.405 -7.815 0.395 ;
      RECT -8.075 0.395 49.445 0.655 ;
      RECT -8.075 0.655 -7.815 30.785 ;
      RECT -8.075 30.785 49.445 31.045 ;
    LAYER met3 ;
      RECT 17.625 -14.655 18.115 -14.575 ;
      RECT 19.810 -14.655 20.300 -14.575 ;
      RECT 17.625 -14.575 20.300 -14.245 ;
      RECT 17.625 -14.245 18.115 -14.165 ;
      RECT 19.810 -14.245 20.300 -14.165 ;
      RECT -3.740 -7.670 -3.250 -7.590 ;
      RECT 20.255 -7.670 20.745 -7.590 ;
      RECT -3.740 -7.590 20.745 -7.260 ;
      RECT -3.740 -7.260 -3.250 -7.180 ;
      RECT 20.255 -7.260 20.745 -7.180 ;
      RECT -8.190 -5.835 -7.700 -5.755 ;
      RECT 24.150 -5.835 24.640 -5.755 ;
      RECT -8.190 -5.755 24.640 -5.425 ;
      RECT -8.190 -5.425 -7.700 -5.345 ;
      RECT 24.150 -5.425 24.640 -5.345 ;
      RECT 17.625 -0.795 18.115 -0.700 ;
      RECT 17.625 -0.700 57.005 -0.400 ;
      RECT 17.625 -0.400 18.115 -0.305 ;
      RECT 56.705 -0.400 57.005 15.020 ;
      RECT 56.610 15.020 57.100 15.510 ;
      RECT -13.635 -16.150 -13.145 -15.905 ;
      RECT -13.690 -15.905 -13.090 15.720 ;
      RECT -13.635 15.720 -13.145 15.965 ;
      RECT -5.425 -0.700 -5.095 1.095 ;
      RECT -5.425 1.095 23.145 1.425 ;
      RECT 22.815 1.425 23.145 8.695 ;
      RECT 22.815 8.695 26.185 9.025 ;
      RECT 22.815 9.025 23.145 22.415 ;
      RECT 22.815 22.415 24.835 22.745 ;
      RECT 22.185 8.485 22.515 23.675 ;
      RECT 27.180 22.415 27.510 23.675 ;
      RECT 22.185 23.675 27.510 24.005 ;
      RECT -0.545 4.665 -0.055 4.760 ;
      RECT -0.545 4.760 0.710 5.060 ;
      RECT -0.545 5.060 -0.055 5.155 ;
      RECT 0.410 5.060 0.710 26.285 ;
      RECT 0.315 26.285 0.805 26.775 ;
      RECT 48.105 4.665 48.595 5.155 ;
      RECT 48.200 5.155 48.500 26.380 ;
      RECT 48.965 26.285 49.455 26.380 ;
      RECT 48.200 26.380 49.455 26.680 ;
      RECT 48.965 26.680 49.455 26.775 ;
      RECT -9.875 -1.330 16.775 -1.000 ;
      RECT 16.445 -1.000 16.775 0.465 ;
      RECT 16.445 0.465 28.140 0.795 ;
      RECT 27.810 0.795 28.140 2.695 ;
      RECT 25.855 2.695 28.140 3.025 ;
      RECT 27.810 3.025 28.140 27.155 ;
      RECT 24.505 27.155 28.140 27.485 ;
      RECT 24.505 27.485 24.835 28.745 ;
      RECT 21.555 2.900 21.885 29.675 ;
      RECT 27.180 28.415 27.510 29.675 ;
      RECT 21.555 29.675 27.510 30.005 ;
  END
END adc_clock

END LIBRARY
