VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_core
  CLASS BLOCK ;
  FOREIGN ring_core 0 0 ;
  ORIGIN 0.990 0.270 ;
  SIZE 18.690 BY 13.660 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.890 1.850 6.320 ;
        RECT 2.450 5.890 4.300 6.320 ;
        RECT 4.900 5.890 6.750 6.320 ;
        RECT 7.350 5.890 9.200 6.320 ;
        RECT 9.800 5.890 11.650 6.320 ;
        RECT 12.250 5.890 14.100 6.320 ;
        RECT 14.700 5.890 16.550 6.320 ;
        RECT -0.530 6.320 16.620 6.800 ;
        RECT 1.990 6.800 3.840 7.230 ;
        RECT 4.440 6.800 6.290 7.230 ;
        RECT 6.890 6.800 8.740 7.230 ;
        RECT 9.340 6.800 11.190 7.230 ;
        RECT 11.790 6.800 13.640 7.230 ;
        RECT 14.240 6.800 16.090 7.230 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.530 -0.240 17.700 0.240 ;
        RECT 0.000 0.240 0.290 0.670 ;
        RECT 2.450 0.240 2.740 0.670 ;
        RECT 4.900 0.240 5.190 0.670 ;
        RECT 7.350 0.240 7.640 0.670 ;
        RECT 9.800 0.240 10.090 0.670 ;
        RECT 12.250 0.240 12.540 0.670 ;
        RECT 14.700 0.240 14.990 0.670 ;
        RECT 3.550 12.450 3.840 12.880 ;
        RECT 6.000 12.450 6.290 12.880 ;
        RECT 8.450 12.450 8.740 12.880 ;
        RECT 10.900 12.450 11.190 12.880 ;
        RECT 13.350 12.450 13.640 12.880 ;
        RECT 15.800 12.450 16.090 12.880 ;
        RECT 17.220 0.240 17.700 12.880 ;
        RECT 1.920 12.880 17.700 13.360 ;
    END
  END VSS
  PIN VBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.530 5.905 17.020 6.165 ;
        RECT 16.760 6.165 17.020 6.955 ;
        RECT 1.920 6.955 17.020 7.215 ;
    END
  END VBP
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.930 0.395 16.620 0.655 ;
        RECT -0.930 0.655 -0.670 12.465 ;
        RECT -0.930 12.465 16.620 12.725 ;
    END
  END VBN
  PIN OSC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.460 1.970 -0.140 3.135 ;
        RECT -0.990 3.135 -0.140 3.425 ;
        RECT -0.460 3.425 -0.140 4.590 ;
        RECT -0.990 3.425 -0.670 9.905 ;
        RECT 3.120 9.705 3.410 9.905 ;
        RECT -0.990 9.905 3.410 10.195 ;
        RECT 3.120 10.195 3.410 10.395 ;
    END
  END OSC
  OBS
    LAYER li1 ;
      RECT 6.955 -0.085 9.135 0.085 ;
      RECT -0.350 6.475 1.740 6.645 ;
      RECT 2.100 6.475 4.190 6.645 ;
      RECT 4.550 6.475 6.640 6.645 ;
      RECT 7.000 6.475 9.090 6.645 ;
      RECT 9.450 6.475 11.540 6.645 ;
      RECT 11.900 6.475 13.990 6.645 ;
      RECT 14.350 6.475 16.440 6.645 ;
      RECT 6.955 13.035 9.135 13.205 ;
      RECT 11.405 6.920 11.575 7.250 ;
      RECT 13.855 6.920 14.025 7.250 ;
      RECT 16.305 6.920 16.475 7.250 ;
      RECT 8.510 7.000 8.680 8.115 ;
      RECT 9.400 7.000 9.570 8.115 ;
      RECT 10.960 7.000 11.130 8.115 ;
      RECT 11.850 7.000 12.020 8.115 ;
      RECT 13.410 7.000 13.580 8.115 ;
      RECT 14.300 7.000 14.470 8.115 ;
      RECT 15.860 7.000 16.030 8.115 ;
      RECT 10.180 7.445 10.350 8.345 ;
      RECT 12.630 7.445 12.800 8.345 ;
      RECT 15.080 7.445 15.250 8.345 ;
      RECT 8.955 8.510 9.125 8.840 ;
      RECT 11.405 8.510 11.575 8.840 ;
      RECT 13.855 8.510 14.025 8.840 ;
      RECT 16.305 8.510 16.475 8.840 ;
      RECT 8.510 8.590 8.680 9.705 ;
      RECT 10.960 8.590 11.130 9.705 ;
      RECT 13.410 8.590 13.580 9.705 ;
      RECT 15.860 8.590 16.030 9.705 ;
      RECT 8.080 9.035 8.250 9.935 ;
      RECT 10.530 9.035 10.700 9.935 ;
      RECT 12.980 9.035 13.150 9.935 ;
      RECT 15.430 9.035 15.600 9.935 ;
      RECT 8.080 10.165 8.250 10.685 ;
      RECT 10.530 10.165 10.700 10.685 ;
      RECT 12.980 10.165 13.150 10.685 ;
      RECT 15.430 10.165 15.600 10.685 ;
      RECT 8.510 10.355 8.680 11.090 ;
      RECT 10.960 10.355 11.130 11.090 ;
      RECT 13.410 10.355 13.580 11.090 ;
      RECT 15.860 10.355 16.030 11.090 ;
      RECT 8.955 10.840 9.125 11.170 ;
      RECT 11.405 10.840 11.575 11.170 ;
      RECT 13.855 10.840 14.025 11.170 ;
      RECT 16.305 10.840 16.475 11.170 ;
      RECT 10.180 11.335 10.350 12.235 ;
      RECT 12.630 11.335 12.800 12.235 ;
      RECT 15.080 11.335 15.250 12.235 ;
      RECT 8.510 11.565 8.680 12.680 ;
      RECT 10.960 11.565 11.130 12.680 ;
      RECT 13.410 11.565 13.580 12.680 ;
      RECT 15.860 11.565 16.030 12.680 ;
      RECT 8.955 12.430 9.125 12.760 ;
      RECT 11.405 12.430 11.575 12.760 ;
      RECT 13.855 12.430 14.025 12.760 ;
      RECT 16.305 12.430 16.475 12.760 ;
      RECT 8.955 6.920 9.125 7.250 ;
      RECT 9.405 13.035 11.585 13.205 ;
      RECT 11.855 13.035 14.035 13.205 ;
      RECT 14.305 13.035 16.485 13.205 ;
      RECT 5.280 7.445 5.450 8.345 ;
      RECT 4.055 10.840 4.225 11.170 ;
      RECT 6.505 10.840 6.675 11.170 ;
      RECT 7.730 7.445 7.900 8.345 ;
      RECT 4.055 6.920 4.225 7.250 ;
      RECT 3.180 9.035 3.350 9.935 ;
      RECT 5.630 9.035 5.800 9.935 ;
      RECT 2.830 11.335 3.000 12.235 ;
      RECT 5.280 11.335 5.450 12.235 ;
      RECT 7.730 11.335 7.900 12.235 ;
      RECT 6.505 6.920 6.675 7.250 ;
      RECT 2.050 7.000 2.220 8.115 ;
      RECT 4.055 8.510 4.225 8.840 ;
      RECT 3.610 11.565 3.780 12.680 ;
      RECT 6.060 11.565 6.230 12.680 ;
      RECT 6.505 8.510 6.675 8.840 ;
      RECT 3.180 10.165 3.350 10.685 ;
      RECT 5.630 10.165 5.800 10.685 ;
      RECT 3.610 7.000 3.780 8.115 ;
      RECT 4.055 12.430 4.225 12.760 ;
      RECT 6.505 12.430 6.675 12.760 ;
      RECT 4.500 7.000 4.670 8.115 ;
      RECT 6.060 7.000 6.230 8.115 ;
      RECT 6.950 7.000 7.120 8.115 ;
      RECT 3.610 10.355 3.780 11.090 ;
      RECT 2.055 13.035 4.235 13.205 ;
      RECT 4.505 13.035 6.685 13.205 ;
      RECT 6.060 10.355 6.230 11.090 ;
      RECT 3.610 8.590 3.780 9.705 ;
      RECT 6.060 8.590 6.230 9.705 ;
      RECT 2.830 7.445 3.000 8.345 ;
      RECT 3.290 4.775 3.460 5.675 ;
      RECT 5.740 4.775 5.910 5.675 ;
      RECT 0.060 5.005 0.230 6.120 ;
      RECT 1.620 5.005 1.790 6.120 ;
      RECT 2.510 5.005 2.680 6.120 ;
      RECT 4.070 5.005 4.240 6.120 ;
      RECT 4.960 5.005 5.130 6.120 ;
      RECT 6.520 5.005 6.690 6.120 ;
      RECT 7.410 5.005 7.580 6.120 ;
      RECT -0.385 5.870 -0.215 6.200 ;
      RECT 2.065 5.870 2.235 6.200 ;
      RECT 4.515 5.870 4.685 6.200 ;
      RECT 6.965 5.870 7.135 6.200 ;
      RECT 2.055 -0.085 4.235 0.085 ;
      RECT 4.505 -0.085 6.685 0.085 ;
      RECT -0.395 -0.085 1.785 0.085 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 2.065 0.360 2.235 0.690 ;
      RECT 4.515 0.360 4.685 0.690 ;
      RECT 6.965 0.360 7.135 0.690 ;
      RECT 0.060 0.440 0.230 1.555 ;
      RECT 2.510 0.440 2.680 1.555 ;
      RECT 4.960 0.440 5.130 1.555 ;
      RECT 7.410 0.440 7.580 1.555 ;
      RECT 0.840 0.885 1.010 1.785 ;
      RECT 3.290 0.885 3.460 1.785 ;
      RECT 5.740 0.885 5.910 1.785 ;
      RECT -0.385 1.950 -0.215 2.280 ;
      RECT 2.065 1.950 2.235 2.280 ;
      RECT 4.515 1.950 4.685 2.280 ;
      RECT 6.965 1.950 7.135 2.280 ;
      RECT 0.060 2.030 0.230 2.765 ;
      RECT 2.510 2.030 2.680 2.765 ;
      RECT 4.960 2.030 5.130 2.765 ;
      RECT 7.410 2.030 7.580 2.765 ;
      RECT 0.490 2.435 0.660 2.955 ;
      RECT 2.940 2.435 3.110 2.955 ;
      RECT 5.390 2.435 5.560 2.955 ;
      RECT 7.840 2.435 8.010 2.955 ;
      RECT 0.490 3.185 0.660 4.085 ;
      RECT 2.940 3.185 3.110 4.085 ;
      RECT 5.390 3.185 5.560 4.085 ;
      RECT 7.840 3.185 8.010 4.085 ;
      RECT 0.060 3.415 0.230 4.530 ;
      RECT 2.510 3.415 2.680 4.530 ;
      RECT 4.960 3.415 5.130 4.530 ;
      RECT 7.410 3.415 7.580 4.530 ;
      RECT -0.385 4.280 -0.215 4.610 ;
      RECT 2.065 4.280 2.235 4.610 ;
      RECT 4.515 4.280 4.685 4.610 ;
      RECT 6.965 4.280 7.135 4.610 ;
      RECT 0.840 4.775 1.010 5.675 ;
      RECT 12.740 3.185 12.910 4.085 ;
      RECT 15.190 3.185 15.360 4.085 ;
      RECT 9.860 0.440 10.030 1.555 ;
      RECT 9.415 1.950 9.585 2.280 ;
      RECT 11.865 1.950 12.035 2.280 ;
      RECT 14.315 1.950 14.485 2.280 ;
      RECT 9.860 3.415 10.030 4.530 ;
      RECT 12.310 3.415 12.480 4.530 ;
      RECT 14.760 3.415 14.930 4.530 ;
      RECT 12.310 0.440 12.480 1.555 ;
      RECT 14.760 0.440 14.930 1.555 ;
      RECT 11.865 0.360 12.035 0.690 ;
      RECT 14.315 0.360 14.485 0.690 ;
      RECT 9.415 4.280 9.585 4.610 ;
      RECT 11.865 4.280 12.035 4.610 ;
      RECT 14.315 4.280 14.485 4.610 ;
      RECT 9.860 2.030 10.030 2.765 ;
      RECT 12.310 2.030 12.480 2.765 ;
      RECT 14.760 2.030 14.930 2.765 ;
      RECT 8.190 4.775 8.360 5.675 ;
      RECT 10.640 4.775 10.810 5.675 ;
      RECT 13.090 4.775 13.260 5.675 ;
      RECT 15.540 4.775 15.710 5.675 ;
      RECT 11.855 -0.085 14.035 0.085 ;
      RECT 8.190 0.885 8.360 1.785 ;
      RECT 10.640 0.885 10.810 1.785 ;
      RECT 13.090 0.885 13.260 1.785 ;
      RECT 10.290 2.435 10.460 2.955 ;
      RECT 12.740 2.435 12.910 2.955 ;
      RECT 15.190 2.435 15.360 2.955 ;
      RECT 8.970 5.005 9.140 6.120 ;
      RECT 9.860 5.005 10.030 6.120 ;
      RECT 11.420 5.005 11.590 6.120 ;
      RECT 12.310 5.005 12.480 6.120 ;
      RECT 13.870 5.005 14.040 6.120 ;
      RECT 14.760 5.005 14.930 6.120 ;
      RECT 16.320 5.005 16.490 6.120 ;
      RECT 15.540 0.885 15.710 1.785 ;
      RECT 14.305 -0.085 16.485 0.085 ;
      RECT 9.405 -0.085 11.585 0.085 ;
      RECT 9.415 0.360 9.585 0.690 ;
      RECT 9.415 5.870 9.585 6.200 ;
      RECT 11.865 5.870 12.035 6.200 ;
      RECT 14.315 5.870 14.485 6.200 ;
      RECT 10.290 3.185 10.460 4.085 ;
    LAYER met1 ;
      RECT 7.350 1.555 8.420 2.260 ;
      RECT 7.780 2.925 9.660 3.215 ;
      RECT 7.350 4.300 8.420 5.005 ;
      RECT 7.670 8.115 8.740 8.820 ;
      RECT 16.760 3.215 17.080 9.695 ;
      RECT 7.670 10.860 8.740 11.565 ;
      RECT 16.230 6.940 16.550 7.230 ;
      RECT 8.880 6.940 9.200 7.230 ;
      RECT 10.120 8.115 11.190 8.820 ;
      RECT 12.570 8.115 13.640 8.820 ;
      RECT 15.020 8.115 16.090 8.820 ;
      RECT 8.880 8.530 9.200 9.905 ;
      RECT 10.470 9.705 10.760 9.905 ;
      RECT 8.880 9.905 10.760 10.195 ;
      RECT 10.470 10.195 10.760 10.395 ;
      RECT 8.880 10.195 9.200 11.150 ;
      RECT 11.330 8.530 11.650 9.905 ;
      RECT 12.920 9.705 13.210 9.905 ;
      RECT 11.330 9.905 13.210 10.195 ;
      RECT 12.920 10.195 13.210 10.395 ;
      RECT 11.330 10.195 11.650 11.150 ;
      RECT 13.780 8.530 14.100 9.905 ;
      RECT 15.370 9.705 15.660 9.905 ;
      RECT 13.780 9.905 15.660 10.195 ;
      RECT 15.370 10.195 15.660 10.395 ;
      RECT 13.780 10.195 14.100 11.150 ;
      RECT 16.230 8.530 16.550 9.695 ;
      RECT 11.330 6.940 11.650 7.230 ;
      RECT 16.230 9.695 17.080 9.985 ;
      RECT 16.230 9.985 16.550 11.150 ;
      RECT 13.780 6.940 14.100 7.230 ;
      RECT 10.120 10.860 11.190 11.565 ;
      RECT 12.570 10.860 13.640 11.565 ;
      RECT 15.020 10.860 16.090 11.565 ;
      RECT 8.880 12.450 9.200 12.740 ;
      RECT 11.330 12.450 11.650 12.740 ;
      RECT 13.780 12.450 14.100 12.740 ;
      RECT 16.230 12.450 16.550 12.740 ;
      RECT 6.430 10.195 6.750 11.150 ;
      RECT 3.980 6.940 4.300 7.230 ;
      RECT 6.430 6.940 6.750 7.230 ;
      RECT 2.770 8.115 3.840 8.820 ;
      RECT 5.220 8.115 6.290 8.820 ;
      RECT 3.980 8.530 4.300 9.905 ;
      RECT 2.770 10.860 3.840 11.565 ;
      RECT 5.220 10.860 6.290 11.565 ;
      RECT 5.570 9.705 5.860 9.905 ;
      RECT 3.980 9.905 5.860 10.195 ;
      RECT 5.570 10.195 5.860 10.395 ;
      RECT 3.980 10.195 4.300 11.150 ;
      RECT 3.980 12.450 4.300 12.740 ;
      RECT 6.430 12.450 6.750 12.740 ;
      RECT 6.430 8.530 6.750 9.905 ;
      RECT 8.020 9.705 8.310 9.905 ;
      RECT 6.430 9.905 8.310 10.195 ;
      RECT 8.020 10.195 8.310 10.395 ;
      RECT 7.780 3.215 8.070 3.415 ;
      RECT 0.000 4.300 1.070 5.005 ;
      RECT 2.450 4.300 3.520 5.005 ;
      RECT 4.900 4.300 5.970 5.005 ;
      RECT 4.440 0.380 4.760 0.670 ;
      RECT -0.460 5.890 -0.140 6.180 ;
      RECT 1.990 5.890 2.310 6.180 ;
      RECT 4.440 5.890 4.760 6.180 ;
      RECT 6.890 5.890 7.210 6.180 ;
      RECT 6.890 0.380 7.210 0.670 ;
      RECT 0.000 1.555 1.070 2.260 ;
      RECT 2.450 1.555 3.520 2.260 ;
      RECT 4.900 1.555 5.970 2.260 ;
      RECT -0.460 0.380 -0.140 0.670 ;
      RECT 0.430 2.725 0.720 2.925 ;
      RECT 1.990 1.970 2.310 2.925 ;
      RECT 0.430 2.925 2.310 3.215 ;
      RECT 0.430 3.215 0.720 3.415 ;
      RECT 1.990 3.215 2.310 4.590 ;
      RECT 2.880 2.725 3.170 2.925 ;
      RECT 4.440 1.970 4.760 2.925 ;
      RECT 2.880 2.925 4.760 3.215 ;
      RECT 2.880 3.215 3.170 3.415 ;
      RECT 4.440 3.215 4.760 4.590 ;
      RECT 5.330 2.725 5.620 2.925 ;
      RECT 6.890 1.970 7.210 2.925 ;
      RECT 5.330 2.925 7.210 3.215 ;
      RECT 5.330 3.215 5.620 3.415 ;
      RECT 6.890 3.215 7.210 4.590 ;
      RECT 7.780 2.725 8.070 2.925 ;
      RECT 1.990 0.380 2.310 0.670 ;
      RECT 12.680 2.725 12.970 2.925 ;
      RECT 14.240 1.970 14.560 2.925 ;
      RECT 12.680 2.925 14.560 3.215 ;
      RECT 12.680 3.215 12.970 3.415 ;
      RECT 14.240 3.215 14.560 4.590 ;
      RECT 11.790 0.380 12.110 0.670 ;
      RECT 14.240 0.380 14.560 0.670 ;
      RECT 9.340 0.380 9.660 0.670 ;
      RECT 15.130 2.725 15.420 2.925 ;
      RECT 15.130 2.925 17.080 3.215 ;
      RECT 15.130 3.215 15.420 3.415 ;
      RECT 9.800 1.555 10.870 2.260 ;
      RECT 9.800 4.300 10.870 5.005 ;
      RECT 12.250 4.300 13.320 5.005 ;
      RECT 14.700 4.300 15.770 5.005 ;
      RECT 9.340 1.970 9.660 2.925 ;
      RECT 12.250 1.555 13.320 2.260 ;
      RECT 14.700 1.555 15.770 2.260 ;
      RECT 9.340 3.215 9.660 4.590 ;
      RECT 9.340 5.890 9.660 6.180 ;
      RECT 11.790 5.890 12.110 6.180 ;
      RECT 14.240 5.890 14.560 6.180 ;
      RECT 10.230 2.725 10.520 2.925 ;
      RECT 11.790 1.970 12.110 2.925 ;
      RECT 10.230 2.925 12.110 3.215 ;
      RECT 10.230 3.215 10.520 3.415 ;
      RECT 11.790 3.215 12.110 4.590 ;
  END
END ring_core

END LIBRARY
