VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO starved_stage
  CLASS BLOCK ;
  FOREIGN starved_stage 0 0 ;
  ORIGIN 0.530 0.270 ;
  SIZE 3.100 BY 12.265 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.460 3.130 -0.140 6.540 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.210 3.130 1.530 4.015 ;
        RECT 0.430 4.015 1.530 4.705 ;
        RECT 1.210 4.705 1.530 5.880 ;
    END
  END OUT
  PIN LD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.100 3.885 2.390 4.705 ;
    END
  END LD
  PIN VBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.530 11.015 2.460 11.275 ;
    END
  END VBP
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.530 0.395 2.460 0.655 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.670 5.590 1.960 11.000 ;
        RECT 0.000 11.000 1.960 11.430 ;
        RECT -0.530 11.430 2.460 11.910 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.530 -0.240 2.460 0.240 ;
        RECT 0.000 0.240 1.960 0.670 ;
        RECT 1.670 0.670 1.960 3.420 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -0.395 -0.085 2.325 0.085 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 0.060 0.440 0.230 2.815 ;
      RECT 1.620 0.440 1.790 2.815 ;
      RECT 0.840 0.785 1.010 2.945 ;
      RECT -0.385 3.110 -0.215 3.440 ;
      RECT 1.285 3.110 1.455 3.440 ;
      RECT 1.730 3.190 1.900 3.925 ;
      RECT 0.060 3.190 0.230 3.990 ;
      RECT 2.160 3.595 2.330 4.115 ;
      RECT 0.490 3.660 0.660 4.245 ;
      RECT 2.160 4.475 2.330 5.375 ;
      RECT 1.730 4.705 1.900 5.820 ;
      RECT 1.285 5.570 1.455 5.900 ;
      RECT 0.490 4.475 0.660 6.045 ;
      RECT 0.060 4.695 0.230 6.480 ;
      RECT -0.385 6.230 -0.215 6.560 ;
      RECT 0.840 6.725 1.010 10.735 ;
      RECT 0.060 7.005 0.230 11.230 ;
      RECT 1.620 7.005 1.790 11.230 ;
      RECT -0.385 10.980 -0.215 11.310 ;
      RECT -0.350 11.585 2.280 11.755 ;
    LAYER met1 ;
      RECT -0.460 0.380 -0.140 0.670 ;
      RECT 0.000 2.715 1.070 3.420 ;
      RECT 0.000 6.250 1.070 6.955 ;
      RECT -0.460 11.000 -0.140 11.290 ;
  END
END starved_stage

END LIBRARY
