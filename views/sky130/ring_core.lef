VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_core
  CLASS BLOCK ;
  FOREIGN ring_core 0 0 ;
  ORIGIN 6.075 0.270 ;
  SIZE 47.280 BY 27.980 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -3.925 8.715 -2.395 13.480 ;
        RECT 0.000 13.050 0.290 13.480 ;
        RECT 1.675 13.050 1.965 13.480 ;
        RECT 3.810 6.140 4.100 13.480 ;
        RECT 5.140 13.050 5.430 13.480 ;
        RECT 6.815 13.050 7.105 13.480 ;
        RECT 8.950 6.140 9.240 13.480 ;
        RECT 10.280 13.050 10.570 13.480 ;
        RECT 11.955 13.050 12.245 13.480 ;
        RECT 14.090 6.140 14.380 13.480 ;
        RECT 15.420 13.050 15.710 13.480 ;
        RECT 17.095 13.050 17.385 13.480 ;
        RECT 19.230 6.140 19.520 13.480 ;
        RECT 20.560 13.050 20.850 13.480 ;
        RECT 22.235 13.050 22.525 13.480 ;
        RECT 24.370 6.140 24.660 13.480 ;
        RECT 25.700 13.050 25.990 13.480 ;
        RECT 27.375 13.050 27.665 13.480 ;
        RECT 29.510 6.140 29.800 13.480 ;
        RECT 30.840 13.050 31.130 13.480 ;
        RECT 32.515 13.050 32.805 13.480 ;
        RECT 34.650 6.140 34.940 13.480 ;
        RECT 35.520 8.715 37.050 13.480 ;
        RECT -5.675 13.480 40.585 13.960 ;
        RECT 1.325 13.960 1.615 14.390 ;
        RECT 3.000 13.960 3.290 14.390 ;
        RECT 6.465 13.960 6.755 14.390 ;
        RECT 8.140 13.960 8.430 14.390 ;
        RECT 11.605 13.960 11.895 14.390 ;
        RECT 13.280 13.960 13.570 14.390 ;
        RECT 16.745 13.960 17.035 14.390 ;
        RECT 18.420 13.960 18.710 14.390 ;
        RECT 21.885 13.960 22.175 14.390 ;
        RECT 23.560 13.960 23.850 14.390 ;
        RECT 27.025 13.960 27.315 14.390 ;
        RECT 28.700 13.960 28.990 14.390 ;
        RECT 32.165 13.960 32.455 14.390 ;
        RECT 33.840 13.960 34.130 14.390 ;
        RECT -2.600 13.960 -1.070 18.725 ;
        RECT 36.845 13.960 38.375 18.725 ;
        RECT -0.030 13.960 0.260 21.300 ;
        RECT 5.110 13.960 5.400 21.300 ;
        RECT 10.250 13.960 10.540 21.300 ;
        RECT 20.530 13.960 20.820 21.300 ;
        RECT 25.670 13.960 25.960 21.300 ;
        RECT 30.810 13.960 31.100 21.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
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
        RECT -2.600 24.435 -1.070 27.200 ;
        RECT -0.030 24.020 0.260 27.200 ;
        RECT 1.325 26.770 1.615 27.200 ;
        RECT 3.000 26.770 3.290 27.200 ;
        RECT 5.110 24.020 5.400 27.200 ;
        RECT 6.465 26.770 6.755 27.200 ;
        RECT 8.140 26.770 8.430 27.200 ;
        RECT 10.250 24.020 10.540 27.200 ;
        RECT 11.605 26.770 11.895 27.200 ;
        RECT 13.280 26.770 13.570 27.200 ;
        RECT 16.745 26.770 17.035 27.200 ;
        RECT 18.420 26.770 18.710 27.200 ;
        RECT 20.530 24.020 20.820 27.200 ;
        RECT 21.885 26.770 22.175 27.200 ;
        RECT 23.560 26.770 23.850 27.200 ;
        RECT 25.670 24.020 25.960 27.200 ;
        RECT 27.025 26.770 27.315 27.200 ;
        RECT 28.700 26.770 28.990 27.200 ;
        RECT 30.810 24.020 31.100 27.200 ;
        RECT 32.165 26.770 32.455 27.200 ;
        RECT 33.840 26.770 34.130 27.200 ;
        RECT 36.845 24.435 38.375 27.200 ;
        RECT 40.725 0.240 41.205 27.200 ;
        RECT -5.675 27.200 41.205 27.680 ;
    END
  END VSS
  PIN VBP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT -0.535 13.065 40.985 13.325 ;
        RECT 40.725 13.325 40.985 14.115 ;
        RECT -0.535 14.115 40.985 14.375 ;
    END
  END VBP
  PIN VBN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT -6.075 0.395 35.445 0.655 ;
        RECT -6.075 0.655 -5.815 26.785 ;
        RECT -6.075 26.785 35.445 27.045 ;
    END
  END VBN
  PIN OSC
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.400 21.010 0.720 22.185 ;
        RECT 0.400 22.185 3.640 22.875 ;
        RECT 0.400 22.875 0.720 24.310 ;
    END
  END OSC
  PIN OSCB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.460 22.185 -0.170 23.555 ;
    END
  END OSCB
  PIN PREF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 16.815 1.095 17.145 8.695 ;
        RECT 16.815 8.695 18.185 9.025 ;
        RECT 16.815 9.025 17.145 18.415 ;
        RECT 16.815 18.415 17.835 18.745 ;
    END
  END PREF
  PIN NREF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 19.810 0.465 20.140 2.695 ;
        RECT 17.855 2.695 20.140 3.025 ;
        RECT 19.810 3.025 20.140 23.155 ;
        RECT 17.505 23.155 20.140 23.485 ;
        RECT 17.505 23.485 17.835 24.745 ;
    END
  END NREF
  OBS
    LAYER li1 ;
      RECT 15.020 -0.085 19.890 0.085 ;
      RECT -5.495 13.635 -0.715 13.805 ;
      RECT -0.355 13.635 4.425 13.805 ;
      RECT 4.785 13.635 9.565 13.805 ;
      RECT 9.925 13.635 14.705 13.805 ;
      RECT 15.065 13.635 19.845 13.805 ;
      RECT 20.205 13.635 24.985 13.805 ;
      RECT 25.345 13.635 30.125 13.805 ;
      RECT 30.485 13.635 35.265 13.805 ;
      RECT 35.625 13.635 40.405 13.805 ;
      RECT 15.020 27.355 19.890 27.525 ;
      RECT 21.500 14.080 21.670 14.410 ;
      RECT 23.175 14.080 23.345 14.410 ;
      RECT 26.640 14.080 26.810 14.410 ;
      RECT 28.315 14.080 28.485 14.410 ;
      RECT 31.780 14.080 31.950 14.410 ;
      RECT 33.455 14.080 33.625 14.410 ;
      RECT 36.920 14.080 37.090 14.410 ;
      RECT 18.480 14.160 18.650 18.385 ;
      RECT 21.945 14.160 22.115 18.385 ;
      RECT 23.620 14.160 23.790 18.385 ;
      RECT 27.085 14.160 27.255 18.385 ;
      RECT 28.760 14.160 28.930 18.385 ;
      RECT 32.225 14.160 32.395 18.385 ;
      RECT 33.900 14.160 34.070 18.385 ;
      RECT 37.365 14.160 37.535 18.385 ;
      RECT 17.585 14.655 17.755 18.665 ;
      RECT 19.260 14.655 19.430 18.665 ;
      RECT 22.725 14.655 22.895 18.665 ;
      RECT 24.400 14.655 24.570 18.665 ;
      RECT 27.865 14.655 28.035 18.665 ;
      RECT 29.540 14.655 29.710 18.665 ;
      RECT 33.005 14.655 33.175 18.665 ;
      RECT 34.680 14.655 34.850 18.665 ;
      RECT 38.145 14.655 38.315 18.665 ;
      RECT 24.845 18.830 25.015 19.160 ;
      RECT 29.985 18.830 30.155 19.160 ;
      RECT 35.125 18.830 35.295 19.160 ;
      RECT 21.035 20.990 21.205 21.320 ;
      RECT 26.175 20.990 26.345 21.320 ;
      RECT 31.315 20.990 31.485 21.320 ;
      RECT 24.400 18.910 24.570 22.125 ;
      RECT 29.540 18.910 29.710 22.125 ;
      RECT 34.680 18.910 34.850 22.125 ;
      RECT 20.590 21.070 20.760 22.185 ;
      RECT 25.730 21.070 25.900 22.185 ;
      RECT 30.870 21.070 31.040 22.185 ;
      RECT 20.160 21.515 20.330 22.415 ;
      RECT 23.970 19.415 24.140 22.415 ;
      RECT 25.300 21.515 25.470 22.415 ;
      RECT 29.110 19.415 29.280 22.415 ;
      RECT 30.440 21.515 30.610 22.415 ;
      RECT 34.250 19.415 34.420 22.415 ;
      RECT 20.160 23.325 20.330 23.845 ;
      RECT 23.970 22.645 24.140 23.845 ;
      RECT 25.300 23.325 25.470 23.845 ;
      RECT 29.110 22.645 29.280 23.845 ;
      RECT 30.440 23.325 30.610 23.845 ;
      RECT 34.250 22.645 34.420 23.845 ;
      RECT 20.590 23.515 20.760 24.250 ;
      RECT 24.400 22.835 24.570 24.250 ;
      RECT 25.730 23.515 25.900 24.250 ;
      RECT 29.540 22.835 29.710 24.250 ;
      RECT 30.870 23.515 31.040 24.250 ;
      RECT 34.680 22.835 34.850 24.250 ;
      RECT 21.035 24.000 21.205 24.330 ;
      RECT 24.845 24.000 25.015 24.330 ;
      RECT 26.175 24.000 26.345 24.330 ;
      RECT 29.985 24.000 30.155 24.330 ;
      RECT 31.315 24.000 31.485 24.330 ;
      RECT 35.125 24.000 35.295 24.330 ;
      RECT 17.585 24.495 17.755 26.655 ;
      RECT 19.260 24.495 19.430 26.655 ;
      RECT 22.725 24.495 22.895 26.655 ;
      RECT 24.400 24.495 24.570 26.655 ;
      RECT 27.865 24.495 28.035 26.655 ;
      RECT 29.540 24.495 29.710 26.655 ;
      RECT 33.005 24.495 33.175 26.655 ;
      RECT 34.680 24.495 34.850 26.655 ;
      RECT 38.145 24.495 38.315 26.655 ;
      RECT 18.480 24.625 18.650 27.000 ;
      RECT 21.945 24.625 22.115 27.000 ;
      RECT 23.620 24.625 23.790 27.000 ;
      RECT 27.085 24.625 27.255 27.000 ;
      RECT 28.760 24.625 28.930 27.000 ;
      RECT 32.225 24.625 32.395 27.000 ;
      RECT 33.900 24.625 34.070 27.000 ;
      RECT 37.365 24.625 37.535 27.000 ;
      RECT 18.035 26.750 18.205 27.080 ;
      RECT 21.500 26.750 21.670 27.080 ;
      RECT 23.175 26.750 23.345 27.080 ;
      RECT 26.640 26.750 26.810 27.080 ;
      RECT 28.315 26.750 28.485 27.080 ;
      RECT 31.780 26.750 31.950 27.080 ;
      RECT 33.455 26.750 33.625 27.080 ;
      RECT 36.920 26.750 37.090 27.080 ;
      RECT 18.035 14.080 18.205 14.410 ;
      RECT 20.160 27.355 25.030 27.525 ;
      RECT 25.300 27.355 30.170 27.525 ;
      RECT 30.440 27.355 35.310 27.525 ;
      RECT 35.580 27.355 40.450 27.525 ;
      RECT 11.665 14.160 11.835 18.385 ;
      RECT 13.340 14.160 13.510 18.385 ;
      RECT 16.805 14.160 16.975 18.385 ;
      RECT -2.525 14.080 -2.355 14.410 ;
      RECT 4.285 18.830 4.455 19.160 ;
      RECT 0.030 23.515 0.200 24.250 ;
      RECT 3.840 22.835 4.010 24.250 ;
      RECT 5.170 23.515 5.340 24.250 ;
      RECT 8.980 22.835 9.150 24.250 ;
      RECT 10.310 23.515 10.480 24.250 ;
      RECT 14.120 22.835 14.290 24.250 ;
      RECT 9.425 18.830 9.595 19.160 ;
      RECT 14.565 18.830 14.735 19.160 ;
      RECT 0.940 14.080 1.110 14.410 ;
      RECT 2.615 14.080 2.785 14.410 ;
      RECT 6.080 14.080 6.250 14.410 ;
      RECT 0.475 20.990 0.645 21.320 ;
      RECT 0.475 24.000 0.645 24.330 ;
      RECT 4.285 24.000 4.455 24.330 ;
      RECT 5.615 24.000 5.785 24.330 ;
      RECT 9.425 24.000 9.595 24.330 ;
      RECT 10.755 24.000 10.925 24.330 ;
      RECT 14.565 24.000 14.735 24.330 ;
      RECT 5.615 20.990 5.785 21.320 ;
      RECT 10.755 20.990 10.925 21.320 ;
      RECT 7.755 14.080 7.925 14.410 ;
      RECT 11.220 14.080 11.390 14.410 ;
      RECT 12.895 14.080 13.065 14.410 ;
      RECT 3.840 18.910 4.010 22.125 ;
      RECT -1.300 24.495 -1.130 26.655 ;
      RECT 2.165 24.495 2.335 26.655 ;
      RECT 3.840 24.495 4.010 26.655 ;
      RECT 7.305 24.495 7.475 26.655 ;
      RECT 8.980 24.495 9.150 26.655 ;
      RECT 12.445 24.495 12.615 26.655 ;
      RECT 14.120 24.495 14.290 26.655 ;
      RECT 8.980 18.910 9.150 22.125 ;
      RECT 14.120 18.910 14.290 22.125 ;
      RECT 16.360 14.080 16.530 14.410 ;
      RECT -1.300 14.655 -1.130 18.665 ;
      RECT 2.165 14.655 2.335 18.665 ;
      RECT 0.030 21.070 0.200 22.185 ;
      RECT 5.170 21.070 5.340 22.185 ;
      RECT 10.310 21.070 10.480 22.185 ;
      RECT 3.840 14.655 4.010 18.665 ;
      RECT -2.080 24.625 -1.910 27.000 ;
      RECT 1.385 24.625 1.555 27.000 ;
      RECT 3.060 24.625 3.230 27.000 ;
      RECT 6.525 24.625 6.695 27.000 ;
      RECT 8.200 24.625 8.370 27.000 ;
      RECT 11.665 24.625 11.835 27.000 ;
      RECT 13.340 24.625 13.510 27.000 ;
      RECT 16.805 24.625 16.975 27.000 ;
      RECT 7.305 14.655 7.475 18.665 ;
      RECT 8.980 14.655 9.150 18.665 ;
      RECT -0.400 21.515 -0.230 22.415 ;
      RECT 3.410 19.415 3.580 22.415 ;
      RECT 4.740 21.515 4.910 22.415 ;
      RECT 8.550 19.415 8.720 22.415 ;
      RECT 9.880 21.515 10.050 22.415 ;
      RECT 13.690 19.415 13.860 22.415 ;
      RECT -2.525 26.750 -2.355 27.080 ;
      RECT 0.940 26.750 1.110 27.080 ;
      RECT 2.615 26.750 2.785 27.080 ;
      RECT 6.080 26.750 6.250 27.080 ;
      RECT 7.755 26.750 7.925 27.080 ;
      RECT 11.220 26.750 11.390 27.080 ;
      RECT 12.895 26.750 13.065 27.080 ;
      RECT 16.360 26.750 16.530 27.080 ;
      RECT 12.445 14.655 12.615 18.665 ;
      RECT 14.120 14.655 14.290 18.665 ;
      RECT -2.080 14.160 -1.910 18.385 ;
      RECT 1.385 14.160 1.555 18.385 ;
      RECT 3.060 14.160 3.230 18.385 ;
      RECT 6.525 14.160 6.695 18.385 ;
      RECT -0.400 23.325 -0.230 23.845 ;
      RECT 3.410 22.645 3.580 23.845 ;
      RECT -5.540 27.355 -0.670 27.525 ;
      RECT -0.400 27.355 4.470 27.525 ;
      RECT 4.740 27.355 9.610 27.525 ;
      RECT 9.880 27.355 14.750 27.525 ;
      RECT 4.740 23.325 4.910 23.845 ;
      RECT 8.550 22.645 8.720 23.845 ;
      RECT 9.880 23.325 10.050 23.845 ;
      RECT 13.690 22.645 13.860 23.845 ;
      RECT 8.200 14.160 8.370 18.385 ;
      RECT 17.155 9.055 17.325 13.280 ;
      RECT -3.850 13.030 -3.680 13.360 ;
      RECT -0.385 13.030 -0.215 13.360 ;
      RECT 1.290 13.030 1.460 13.360 ;
      RECT 4.755 13.030 4.925 13.360 ;
      RECT 6.430 13.030 6.600 13.360 ;
      RECT 9.895 13.030 10.065 13.360 ;
      RECT 11.570 13.030 11.740 13.360 ;
      RECT 15.035 13.030 15.205 13.360 ;
      RECT 16.710 13.030 16.880 13.360 ;
      RECT -0.400 -0.085 4.470 0.085 ;
      RECT 4.740 -0.085 9.610 0.085 ;
      RECT 9.880 -0.085 14.750 0.085 ;
      RECT -5.540 -0.085 -0.670 0.085 ;
      RECT -3.850 0.360 -3.680 0.690 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 1.290 0.360 1.460 0.690 ;
      RECT 4.755 0.360 4.925 0.690 ;
      RECT 6.430 0.360 6.600 0.690 ;
      RECT 9.895 0.360 10.065 0.690 ;
      RECT 11.570 0.360 11.740 0.690 ;
      RECT 15.035 0.360 15.205 0.690 ;
      RECT 16.710 0.360 16.880 0.690 ;
      RECT -3.405 0.440 -3.235 2.815 ;
      RECT 0.060 0.440 0.230 2.815 ;
      RECT 1.735 0.440 1.905 2.815 ;
      RECT 5.200 0.440 5.370 2.815 ;
      RECT 6.875 0.440 7.045 2.815 ;
      RECT 10.340 0.440 10.510 2.815 ;
      RECT 12.015 0.440 12.185 2.815 ;
      RECT 15.480 0.440 15.650 2.815 ;
      RECT 17.155 0.440 17.325 2.815 ;
      RECT -2.625 0.785 -2.455 2.945 ;
      RECT 0.840 0.785 1.010 2.945 ;
      RECT 2.515 0.785 2.685 2.945 ;
      RECT 5.980 0.785 6.150 2.945 ;
      RECT 7.655 0.785 7.825 2.945 ;
      RECT 11.120 0.785 11.290 2.945 ;
      RECT 12.795 0.785 12.965 2.945 ;
      RECT 16.260 0.785 16.430 2.945 ;
      RECT -0.385 3.110 -0.215 3.440 ;
      RECT 3.425 3.110 3.595 3.440 ;
      RECT 4.755 3.110 4.925 3.440 ;
      RECT 8.565 3.110 8.735 3.440 ;
      RECT 9.895 3.110 10.065 3.440 ;
      RECT 13.705 3.110 13.875 3.440 ;
      RECT 15.035 3.110 15.205 3.440 ;
      RECT 3.870 3.190 4.040 3.925 ;
      RECT 9.010 3.190 9.180 3.925 ;
      RECT 14.150 3.190 14.320 3.925 ;
      RECT 4.300 3.595 4.470 4.115 ;
      RECT 9.440 3.595 9.610 4.115 ;
      RECT 14.580 3.595 14.750 4.115 ;
      RECT 0.060 3.190 0.230 4.605 ;
      RECT 5.200 3.190 5.370 4.605 ;
      RECT 10.340 3.190 10.510 4.605 ;
      RECT 15.480 3.190 15.650 4.605 ;
      RECT 0.490 3.595 0.660 4.795 ;
      RECT 5.630 3.595 5.800 4.795 ;
      RECT 10.770 3.595 10.940 4.795 ;
      RECT 15.910 3.595 16.080 4.795 ;
      RECT 4.300 5.025 4.470 5.925 ;
      RECT 9.440 5.025 9.610 5.925 ;
      RECT 14.580 5.025 14.750 5.925 ;
      RECT 3.870 5.255 4.040 6.370 ;
      RECT 9.010 5.255 9.180 6.370 ;
      RECT 14.150 5.255 14.320 6.370 ;
      RECT 3.425 6.120 3.595 6.450 ;
      RECT 8.565 6.120 8.735 6.450 ;
      RECT 13.705 6.120 13.875 6.450 ;
      RECT 0.490 5.025 0.660 8.025 ;
      RECT 5.630 5.025 5.800 8.025 ;
      RECT 10.770 5.025 10.940 8.025 ;
      RECT 15.910 5.025 16.080 8.025 ;
      RECT 0.060 5.315 0.230 8.530 ;
      RECT 5.200 5.315 5.370 8.530 ;
      RECT 10.340 5.315 10.510 8.530 ;
      RECT 15.480 5.315 15.650 8.530 ;
      RECT -0.385 8.280 -0.215 8.610 ;
      RECT 4.755 8.280 4.925 8.610 ;
      RECT 9.895 8.280 10.065 8.610 ;
      RECT 15.035 8.280 15.205 8.610 ;
      RECT -2.625 8.775 -2.455 12.785 ;
      RECT 0.840 8.775 1.010 12.785 ;
      RECT 2.515 8.775 2.685 12.785 ;
      RECT 5.980 8.775 6.150 12.785 ;
      RECT 7.655 8.775 7.825 12.785 ;
      RECT 11.120 8.775 11.290 12.785 ;
      RECT 12.795 8.775 12.965 12.785 ;
      RECT 16.260 8.775 16.430 12.785 ;
      RECT -3.405 9.055 -3.235 13.280 ;
      RECT 0.060 9.055 0.230 13.280 ;
      RECT 1.735 9.055 1.905 13.280 ;
      RECT 5.200 9.055 5.370 13.280 ;
      RECT 6.875 9.055 7.045 13.280 ;
      RECT 10.340 9.055 10.510 13.280 ;
      RECT 12.015 9.055 12.185 13.280 ;
      RECT 15.480 9.055 15.650 13.280 ;
      RECT 35.140 5.025 35.310 5.925 ;
      RECT 33.355 0.785 33.525 2.945 ;
      RECT 36.820 0.785 36.990 2.945 ;
      RECT 25.315 0.360 25.485 0.690 ;
      RECT 19.290 5.255 19.460 6.370 ;
      RECT 24.430 5.255 24.600 6.370 ;
      RECT 29.570 5.255 29.740 6.370 ;
      RECT 34.710 5.255 34.880 6.370 ;
      RECT 26.990 0.360 27.160 0.690 ;
      RECT 30.455 0.360 30.625 0.690 ;
      RECT 20.620 0.440 20.790 2.815 ;
      RECT 18.845 6.120 19.015 6.450 ;
      RECT 23.985 6.120 24.155 6.450 ;
      RECT 29.125 6.120 29.295 6.450 ;
      RECT 34.265 6.120 34.435 6.450 ;
      RECT 22.295 0.440 22.465 2.815 ;
      RECT 25.760 0.440 25.930 2.815 ;
      RECT 27.435 0.440 27.605 2.815 ;
      RECT 18.845 3.110 19.015 3.440 ;
      RECT 21.050 5.025 21.220 8.025 ;
      RECT 26.190 5.025 26.360 8.025 ;
      RECT 31.330 5.025 31.500 8.025 ;
      RECT 20.175 3.110 20.345 3.440 ;
      RECT 23.985 3.110 24.155 3.440 ;
      RECT 25.315 3.110 25.485 3.440 ;
      RECT 29.125 3.110 29.295 3.440 ;
      RECT 20.620 5.315 20.790 8.530 ;
      RECT 25.760 5.315 25.930 8.530 ;
      RECT 30.900 5.315 31.070 8.530 ;
      RECT 30.455 3.110 30.625 3.440 ;
      RECT 34.265 3.110 34.435 3.440 ;
      RECT 30.900 0.440 31.070 2.815 ;
      RECT 32.575 0.440 32.745 2.815 ;
      RECT 20.175 8.280 20.345 8.610 ;
      RECT 25.315 8.280 25.485 8.610 ;
      RECT 30.455 8.280 30.625 8.610 ;
      RECT 36.040 0.440 36.210 2.815 ;
      RECT 19.290 3.190 19.460 3.925 ;
      RECT 24.430 3.190 24.600 3.925 ;
      RECT 29.570 3.190 29.740 3.925 ;
      RECT 34.710 3.190 34.880 3.925 ;
      RECT 32.130 0.360 32.300 0.690 ;
      RECT 35.595 0.360 35.765 0.690 ;
      RECT 25.300 -0.085 30.170 0.085 ;
      RECT 17.935 8.775 18.105 12.785 ;
      RECT 21.400 8.775 21.570 12.785 ;
      RECT 23.075 8.775 23.245 12.785 ;
      RECT 26.540 8.775 26.710 12.785 ;
      RECT 28.215 8.775 28.385 12.785 ;
      RECT 31.680 8.775 31.850 12.785 ;
      RECT 33.355 8.775 33.525 12.785 ;
      RECT 36.820 8.775 36.990 12.785 ;
      RECT 19.720 3.595 19.890 4.115 ;
      RECT 24.860 3.595 25.030 4.115 ;
      RECT 30.000 3.595 30.170 4.115 ;
      RECT 35.140 3.595 35.310 4.115 ;
      RECT 30.440 -0.085 35.310 0.085 ;
      RECT 35.580 -0.085 40.450 0.085 ;
      RECT 20.160 -0.085 25.030 0.085 ;
      RECT 20.175 0.360 20.345 0.690 ;
      RECT 20.620 3.190 20.790 4.605 ;
      RECT 20.620 9.055 20.790 13.280 ;
      RECT 22.295 9.055 22.465 13.280 ;
      RECT 25.760 9.055 25.930 13.280 ;
      RECT 27.435 9.055 27.605 13.280 ;
      RECT 30.900 9.055 31.070 13.280 ;
      RECT 32.575 9.055 32.745 13.280 ;
      RECT 36.040 9.055 36.210 13.280 ;
      RECT 25.760 3.190 25.930 4.605 ;
      RECT 30.900 3.190 31.070 4.605 ;
      RECT 21.850 0.360 22.020 0.690 ;
      RECT 17.935 0.785 18.105 2.945 ;
      RECT 21.400 0.785 21.570 2.945 ;
      RECT 23.075 0.785 23.245 2.945 ;
      RECT 21.050 3.595 21.220 4.795 ;
      RECT 26.190 3.595 26.360 4.795 ;
      RECT 31.330 3.595 31.500 4.795 ;
      RECT 20.175 13.030 20.345 13.360 ;
      RECT 21.850 13.030 22.020 13.360 ;
      RECT 25.315 13.030 25.485 13.360 ;
      RECT 26.990 13.030 27.160 13.360 ;
      RECT 30.455 13.030 30.625 13.360 ;
      RECT 32.130 13.030 32.300 13.360 ;
      RECT 35.595 13.030 35.765 13.360 ;
      RECT 26.540 0.785 26.710 2.945 ;
      RECT 28.215 0.785 28.385 2.945 ;
      RECT 31.680 0.785 31.850 2.945 ;
      RECT 19.720 5.025 19.890 5.925 ;
      RECT 24.860 5.025 25.030 5.925 ;
      RECT 30.000 5.025 30.170 5.925 ;
    LAYER met1 ;
      RECT 15.850 4.565 19.090 5.255 ;
      RECT 17.960 14.100 18.280 14.390 ;
      RECT 21.425 14.100 21.745 14.390 ;
      RECT 23.100 14.100 23.420 14.390 ;
      RECT 26.565 14.100 26.885 14.390 ;
      RECT 28.240 14.100 28.560 14.390 ;
      RECT 31.705 14.100 32.025 14.390 ;
      RECT 33.380 14.100 33.700 14.390 ;
      RECT 17.540 18.420 17.800 18.435 ;
      RECT 17.525 18.435 17.815 18.725 ;
      RECT 17.540 18.725 17.800 18.740 ;
      RECT 19.215 18.420 19.475 18.435 ;
      RECT 19.200 18.435 19.490 18.725 ;
      RECT 19.215 18.725 19.475 18.740 ;
      RECT 22.665 18.435 24.630 19.140 ;
      RECT 27.805 18.435 29.770 19.140 ;
      RECT 32.945 18.435 34.910 19.140 ;
      RECT 20.100 22.185 20.390 23.555 ;
      RECT 25.240 22.185 25.530 23.555 ;
      RECT 30.380 22.185 30.670 23.555 ;
      RECT 20.960 21.010 21.280 22.185 ;
      RECT 20.960 22.185 24.200 22.875 ;
      RECT 20.960 22.875 21.280 24.310 ;
      RECT 24.770 18.850 25.090 24.310 ;
      RECT 26.100 21.010 26.420 22.185 ;
      RECT 26.100 22.185 29.340 22.875 ;
      RECT 26.100 22.875 26.420 24.310 ;
      RECT 29.910 18.850 30.230 24.310 ;
      RECT 31.240 21.010 31.560 22.185 ;
      RECT 31.240 22.185 34.480 22.875 ;
      RECT 31.240 22.875 31.560 24.310 ;
      RECT 35.050 18.850 35.370 24.310 ;
      RECT 22.665 24.020 24.630 24.725 ;
      RECT 27.805 24.020 29.770 24.725 ;
      RECT 32.945 24.020 34.910 24.725 ;
      RECT 17.540 24.420 17.800 24.435 ;
      RECT 17.525 24.435 17.815 24.725 ;
      RECT 17.540 24.725 17.800 24.740 ;
      RECT 19.215 24.420 19.475 24.435 ;
      RECT 19.200 24.435 19.490 24.725 ;
      RECT 19.215 24.725 19.475 24.740 ;
      RECT 17.960 26.770 18.280 27.060 ;
      RECT 21.425 26.770 21.745 27.060 ;
      RECT 23.100 26.770 23.420 27.060 ;
      RECT 26.565 26.770 26.885 27.060 ;
      RECT 28.240 26.770 28.560 27.060 ;
      RECT 31.705 26.770 32.025 27.060 ;
      RECT 33.380 26.770 33.700 27.060 ;
      RECT 2.105 18.435 4.070 19.140 ;
      RECT 7.245 18.435 9.210 19.140 ;
      RECT 12.385 18.435 14.350 19.140 ;
      RECT 6.005 14.100 6.325 14.390 ;
      RECT 7.680 14.100 8.000 14.390 ;
      RECT 2.105 24.020 4.070 24.725 ;
      RECT 7.245 24.020 9.210 24.725 ;
      RECT 12.385 24.020 14.350 24.725 ;
      RECT 11.145 14.100 11.465 14.390 ;
      RECT 4.680 22.185 4.970 23.555 ;
      RECT 9.820 22.185 10.110 23.555 ;
      RECT 12.820 14.100 13.140 14.390 ;
      RECT 16.285 14.100 16.605 14.390 ;
      RECT 0.865 26.770 1.185 27.060 ;
      RECT 2.540 26.770 2.860 27.060 ;
      RECT 6.005 26.770 6.325 27.060 ;
      RECT 7.680 26.770 8.000 27.060 ;
      RECT 11.145 26.770 11.465 27.060 ;
      RECT 12.820 26.770 13.140 27.060 ;
      RECT 16.285 26.770 16.605 27.060 ;
      RECT 0.865 14.100 1.185 14.390 ;
      RECT 4.210 18.850 4.530 24.310 ;
      RECT 5.540 21.010 5.860 22.185 ;
      RECT 5.540 22.185 8.780 22.875 ;
      RECT 5.540 22.875 5.860 24.310 ;
      RECT 9.350 18.850 9.670 24.310 ;
      RECT 10.680 21.010 11.000 22.185 ;
      RECT 10.680 22.185 13.920 22.875 ;
      RECT 10.680 22.875 11.000 24.310 ;
      RECT 14.490 18.850 14.810 24.310 ;
      RECT 2.540 14.100 2.860 14.390 ;
      RECT -0.460 13.050 -0.140 13.340 ;
      RECT 1.215 13.050 1.535 13.340 ;
      RECT 4.680 13.050 5.000 13.340 ;
      RECT 6.355 13.050 6.675 13.340 ;
      RECT 9.820 13.050 10.140 13.340 ;
      RECT 11.495 13.050 11.815 13.340 ;
      RECT 14.960 13.050 15.280 13.340 ;
      RECT 16.635 13.050 16.955 13.340 ;
      RECT 1.215 0.380 1.535 0.670 ;
      RECT 4.680 0.380 5.000 0.670 ;
      RECT 6.355 0.380 6.675 0.670 ;
      RECT 9.820 0.380 10.140 0.670 ;
      RECT 11.495 0.380 11.815 0.670 ;
      RECT 14.960 0.380 15.280 0.670 ;
      RECT 16.635 0.380 16.955 0.670 ;
      RECT 0.000 2.715 2.745 3.420 ;
      RECT 5.140 2.715 7.885 3.420 ;
      RECT 10.280 2.715 13.025 3.420 ;
      RECT 15.420 2.715 16.490 3.420 ;
      RECT 4.240 3.885 4.530 5.255 ;
      RECT 9.380 3.885 9.670 5.255 ;
      RECT 14.520 3.885 14.810 5.255 ;
      RECT 3.350 3.130 3.670 4.565 ;
      RECT 0.430 4.565 3.670 5.255 ;
      RECT 3.350 5.255 3.670 6.430 ;
      RECT 8.490 3.130 8.810 4.565 ;
      RECT 5.570 4.565 8.810 5.255 ;
      RECT 8.490 5.255 8.810 6.430 ;
      RECT 13.630 3.130 13.950 4.565 ;
      RECT 10.710 4.565 13.950 5.255 ;
      RECT 13.630 5.255 13.950 6.430 ;
      RECT -0.460 0.380 -0.140 0.670 ;
      RECT -0.460 3.130 -0.140 8.590 ;
      RECT 4.680 3.130 5.000 8.590 ;
      RECT 9.820 3.130 10.140 8.590 ;
      RECT 14.960 3.130 15.280 8.590 ;
      RECT 0.000 8.300 2.745 9.005 ;
      RECT 5.140 8.300 7.885 9.005 ;
      RECT 10.280 8.300 13.025 9.005 ;
      RECT 15.420 8.300 16.490 9.005 ;
      RECT 18.770 3.130 19.090 4.565 ;
      RECT 18.770 5.255 19.090 6.430 ;
      RECT 34.190 3.130 34.510 4.565 ;
      RECT 31.270 4.565 34.510 5.255 ;
      RECT 34.190 5.255 34.510 6.430 ;
      RECT 20.560 2.715 23.305 3.420 ;
      RECT 25.700 2.715 28.445 3.420 ;
      RECT 30.840 2.715 33.585 3.420 ;
      RECT 30.380 0.380 30.700 0.670 ;
      RECT 20.100 3.130 20.420 8.590 ;
      RECT 25.240 3.130 25.560 8.590 ;
      RECT 30.380 3.130 30.700 8.590 ;
      RECT 32.055 0.380 32.375 0.670 ;
      RECT 17.890 2.700 18.150 2.715 ;
      RECT 17.875 2.715 18.165 3.005 ;
      RECT 17.890 3.005 18.150 3.020 ;
      RECT 19.660 3.885 19.950 5.255 ;
      RECT 24.800 3.885 25.090 5.255 ;
      RECT 20.560 8.300 23.305 9.005 ;
      RECT 25.700 8.300 28.445 9.005 ;
      RECT 30.840 8.300 33.585 9.005 ;
      RECT 17.890 8.700 18.150 8.715 ;
      RECT 17.875 8.715 18.165 9.005 ;
      RECT 17.890 9.005 18.150 9.020 ;
      RECT 29.940 3.885 30.230 5.255 ;
      RECT 35.080 3.885 35.370 5.255 ;
      RECT 20.100 0.380 20.420 0.670 ;
      RECT 21.775 0.380 22.095 0.670 ;
      RECT 25.240 0.380 25.560 0.670 ;
      RECT 26.915 0.380 27.235 0.670 ;
      RECT 23.910 3.130 24.230 4.565 ;
      RECT 20.990 4.565 24.230 5.255 ;
      RECT 23.910 5.255 24.230 6.430 ;
      RECT 29.050 3.130 29.370 4.565 ;
      RECT 26.130 4.565 29.370 5.255 ;
      RECT 29.050 5.255 29.370 6.430 ;
      RECT 20.100 13.050 20.420 13.340 ;
      RECT 21.775 13.050 22.095 13.340 ;
      RECT 25.240 13.050 25.560 13.340 ;
      RECT 26.915 13.050 27.235 13.340 ;
      RECT 30.380 13.050 30.700 13.340 ;
      RECT 32.055 13.050 32.375 13.340 ;
    LAYER met2 ;
      RECT 17.880 2.675 18.160 3.045 ;
      RECT 15.580 2.880 15.860 3.250 ;
      RECT 3.350 4.780 5.000 5.040 ;
      RECT 8.490 4.780 10.140 5.040 ;
      RECT 13.630 4.780 15.280 5.040 ;
      RECT 18.770 4.780 20.420 5.040 ;
      RECT 23.910 4.780 25.560 5.040 ;
      RECT 29.050 4.780 30.700 5.040 ;
      RECT -0.485 4.770 -0.115 5.050 ;
      RECT 34.165 4.770 34.535 5.050 ;
      RECT 16.210 8.465 16.490 8.835 ;
      RECT 17.880 8.675 18.160 9.045 ;
      RECT 17.530 18.395 17.810 18.765 ;
      RECT 19.205 18.395 19.485 18.765 ;
      RECT 4.210 22.400 5.860 22.660 ;
      RECT 9.350 22.400 11.000 22.660 ;
      RECT 14.490 22.400 21.280 22.660 ;
      RECT 24.770 22.400 26.420 22.660 ;
      RECT 29.910 22.400 31.560 22.660 ;
      RECT 0.375 22.390 0.745 22.670 ;
      RECT 35.025 22.390 35.395 22.670 ;
      RECT 17.530 24.395 17.810 24.765 ;
      RECT 19.205 24.395 19.485 24.765 ;
    LAYER met3 ;
      RECT 16.185 8.485 16.515 19.675 ;
      RECT 19.180 18.415 19.510 19.675 ;
      RECT 16.185 19.675 19.510 20.005 ;
      RECT -0.545 4.665 -0.055 4.760 ;
      RECT -0.545 4.760 0.710 5.060 ;
      RECT -0.545 5.060 -0.055 5.155 ;
      RECT 0.410 5.060 0.710 22.285 ;
      RECT 0.315 22.285 0.805 22.775 ;
      RECT 34.105 4.665 34.595 5.155 ;
      RECT 34.200 5.155 34.500 22.380 ;
      RECT 34.965 22.285 35.455 22.380 ;
      RECT 34.200 22.380 35.455 22.680 ;
      RECT 34.965 22.680 35.455 22.775 ;
      RECT 15.555 2.900 15.885 25.675 ;
      RECT 19.180 24.415 19.510 25.675 ;
      RECT 15.555 25.675 19.510 26.005 ;
  END
END ring_core

END LIBRARY
