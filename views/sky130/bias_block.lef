VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_block
  CLASS BLOCK ;
  FOREIGN bias_block 0 0 ;
  ORIGIN 1.055 0.325 ;
  SIZE 16.265 BY 9.065 ;
  PIN VCTRL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.420 -0.325 14.680 4.955 ;
    END
  END VCTRL
  PIN VBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.415 0.395 14.280 0.655 ;
        RECT 5.415 0.655 5.675 0.900 ;
        RECT 13.195 0.655 13.455 8.740 ;
    END
  END VBP
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.965 0.580 3.225 7.215 ;
        RECT 2.965 7.215 7.040 7.475 ;
        RECT 2.965 7.475 3.225 8.740 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -1.055 -0.240 15.210 0.240 ;
        RECT 0.000 0.240 0.290 0.670 ;
        RECT 7.070 0.240 8.920 0.670 ;
        RECT 9.520 0.240 11.370 0.670 ;
        RECT 11.970 0.240 13.820 0.670 ;
        RECT 14.850 0.240 15.140 6.380 ;
        RECT 12.720 6.380 15.140 6.670 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.500 6.040 -0.210 8.230 ;
        RECT 4.620 7.200 4.910 8.230 ;
        RECT 6.290 7.200 6.580 8.230 ;
        RECT 12.290 6.380 12.580 8.230 ;
        RECT -1.055 8.230 15.210 8.710 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -0.875 -0.085 15.030 0.085 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 9.135 0.360 9.305 0.690 ;
      RECT 11.585 0.360 11.755 0.690 ;
      RECT 14.035 0.360 14.205 0.690 ;
      RECT 0.060 0.440 0.230 1.805 ;
      RECT 1.340 0.795 1.510 1.945 ;
      RECT 3.010 0.655 3.180 2.815 ;
      RECT 5.460 0.655 5.630 2.815 ;
      RECT 7.130 0.440 7.300 2.815 ;
      RECT 8.690 0.440 8.860 2.815 ;
      RECT 9.580 0.440 9.750 2.815 ;
      RECT 11.140 0.440 11.310 2.815 ;
      RECT 12.030 0.440 12.200 2.815 ;
      RECT 13.590 0.440 13.760 2.815 ;
      RECT 7.910 0.785 8.080 2.945 ;
      RECT 10.360 0.785 10.530 2.945 ;
      RECT 12.810 0.785 12.980 2.945 ;
      RECT 2.230 0.785 2.400 3.160 ;
      RECT 3.790 0.785 3.960 3.160 ;
      RECT 4.680 0.785 4.850 3.160 ;
      RECT 6.240 0.785 6.410 3.160 ;
      RECT 1.785 2.910 1.955 3.240 ;
      RECT 4.235 2.910 4.405 3.240 ;
      RECT 1.785 4.630 1.955 4.960 ;
      RECT 14.465 4.630 14.635 4.960 ;
      RECT 1.340 4.925 1.510 5.825 ;
      RECT 11.070 4.925 11.240 6.165 ;
      RECT -0.440 5.155 -0.270 6.270 ;
      RECT -0.885 6.020 -0.715 6.350 ;
      RECT 12.350 5.155 12.520 6.610 ;
      RECT 12.795 6.360 12.965 6.690 ;
      RECT 2.230 4.710 2.400 7.085 ;
      RECT 3.900 4.925 4.070 7.085 ;
      RECT 5.570 4.925 5.740 7.085 ;
      RECT 3.010 5.055 3.180 7.215 ;
      RECT 4.680 5.055 4.850 7.430 ;
      RECT 6.350 5.055 6.520 7.430 ;
      RECT 5.125 7.180 5.295 7.510 ;
      RECT 6.795 7.180 6.965 7.510 ;
      RECT 14.020 4.710 14.190 7.825 ;
      RECT 13.240 5.115 13.410 8.015 ;
      RECT -0.920 8.385 15.075 8.555 ;
    LAYER met1 ;
      RECT 9.060 0.380 9.380 0.670 ;
      RECT 11.510 0.380 11.830 0.670 ;
      RECT 13.960 0.380 14.280 0.670 ;
      RECT 2.965 0.580 3.225 0.595 ;
      RECT 2.950 0.595 3.240 0.885 ;
      RECT 2.965 0.885 3.225 0.900 ;
      RECT 5.415 0.580 5.675 0.595 ;
      RECT 5.400 0.595 5.690 0.885 ;
      RECT 5.415 0.885 5.675 0.900 ;
      RECT 1.710 2.930 2.030 3.220 ;
      RECT 4.160 2.930 4.480 3.220 ;
      RECT 7.850 2.715 8.140 2.930 ;
      RECT 4.620 2.930 8.140 3.220 ;
      RECT 2.170 2.930 4.020 3.220 ;
      RECT 3.730 3.220 4.020 3.360 ;
      RECT 10.300 2.715 10.590 3.360 ;
      RECT 3.730 3.360 10.590 3.650 ;
      RECT -0.460 0.380 -0.140 1.715 ;
      RECT -0.460 1.715 1.570 2.005 ;
      RECT -0.460 2.005 -0.140 3.790 ;
      RECT -0.460 3.790 5.815 4.080 ;
      RECT 14.390 4.650 14.710 4.940 ;
      RECT 2.170 4.650 4.130 4.940 ;
      RECT 3.840 4.940 4.130 5.155 ;
      RECT 11.010 4.650 14.250 4.940 ;
      RECT 11.010 4.940 11.300 5.155 ;
      RECT 5.525 4.850 5.785 4.865 ;
      RECT 5.510 4.865 5.800 5.155 ;
      RECT 5.525 5.155 5.785 5.170 ;
      RECT 12.750 2.715 13.040 4.220 ;
      RECT -0.960 4.220 13.040 4.510 ;
      RECT -0.960 4.510 -0.640 4.650 ;
      RECT -0.960 4.650 2.030 4.940 ;
      RECT 1.280 4.940 1.570 5.155 ;
      RECT -0.960 4.940 -0.640 6.330 ;
      RECT 2.965 6.970 3.225 6.985 ;
      RECT 2.950 6.985 3.240 7.275 ;
      RECT 2.965 7.275 3.225 7.290 ;
      RECT 5.050 7.200 5.370 7.490 ;
      RECT 6.720 7.200 7.040 7.490 ;
      RECT 13.195 7.770 13.455 7.785 ;
      RECT 13.180 7.785 13.470 8.075 ;
      RECT 13.195 8.075 13.455 8.090 ;
    LAYER met2 ;
      RECT 1.740 2.915 2.000 3.805 ;
      RECT 1.710 3.805 2.030 4.065 ;
      RECT 4.190 2.915 4.450 3.805 ;
      RECT 4.160 3.805 4.480 4.065 ;
      RECT 5.495 3.805 5.815 4.065 ;
      RECT 5.525 4.065 5.785 5.170 ;
  END
END bias_block

END LIBRARY
