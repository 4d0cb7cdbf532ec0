VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO starved_stage
  CLASS BLOCK ;
  FOREIGN starved_stage 0 0 ;
  ORIGIN 0.530 0.270 ;
  SIZE 2.560 BY 7.155 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.460 1.970 -0.140 4.590 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.430 2.725 0.720 3.415 ;
    END
  END OUT
  PIN VBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.530 5.905 1.920 6.165 ;
    END
  END VBP
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.530 0.395 1.920 0.655 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.890 1.850 6.320 ;
        RECT -0.530 6.320 1.920 6.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.530 -0.240 1.920 0.240 ;
        RECT 0.000 0.240 0.290 0.670 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -0.395 -0.085 1.785 0.085 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 0.060 0.440 0.230 1.555 ;
      RECT 0.840 0.885 1.010 1.785 ;
      RECT -0.385 1.950 -0.215 2.280 ;
      RECT 0.060 2.030 0.230 2.765 ;
      RECT 0.490 2.435 0.660 2.955 ;
      RECT 0.490 3.185 0.660 4.085 ;
      RECT 0.060 3.415 0.230 4.530 ;
      RECT -0.385 4.280 -0.215 4.610 ;
      RECT 0.840 4.775 1.010 5.675 ;
      RECT 0.060 5.005 0.230 6.120 ;
      RECT 1.620 5.005 1.790 6.120 ;
      RECT -0.385 5.870 -0.215 6.200 ;
      RECT -0.350 6.475 1.740 6.645 ;
    LAYER met1 ;
      RECT -0.460 0.380 -0.140 0.670 ;
      RECT 0.000 1.555 1.070 2.260 ;
      RECT 0.000 4.300 1.070 5.005 ;
      RECT -0.460 5.890 -0.140 6.180 ;
  END
END starved_stage

END LIBRARY
