VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO starved_stage
  CLASS BLOCK ;
  FOREIGN starved_stage 0 0 ;
  ORIGIN 0.535 0.270 ;
  SIZE 5.245 BY 12.265 ;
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
        RECT 3.350 3.130 3.670 4.015 ;
        RECT 0.430 4.015 3.670 4.705 ;
        RECT 3.350 4.705 3.670 5.880 ;
    END
  END OUT
  PIN LD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.240 3.885 4.530 4.705 ;
    END
  END LD
  PIN VBP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.535 11.015 4.605 11.275 ;
    END
  END VBP
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.535 0.395 4.605 0.655 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 11.000 0.290 11.430 ;
        RECT 1.675 11.000 1.965 11.430 ;
        RECT 3.810 5.590 4.100 11.430 ;
        RECT -0.535 11.430 4.605 11.910 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.535 -0.240 4.605 0.240 ;
        RECT 0.000 0.240 0.290 0.670 ;
        RECT 1.675 0.240 1.965 0.670 ;
        RECT 3.810 0.240 4.100 3.420 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -0.400 -0.085 4.470 0.085 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 1.290 0.360 1.460 0.690 ;
      RECT 0.060 0.440 0.230 2.815 ;
      RECT 1.735 0.440 1.905 2.815 ;
      RECT 0.840 0.785 1.010 2.945 ;
      RECT 2.515 0.785 2.685 2.945 ;
      RECT -0.385 3.110 -0.215 3.440 ;
      RECT 3.425 3.110 3.595 3.440 ;
      RECT 3.870 3.190 4.040 3.925 ;
      RECT 0.060 3.190 0.230 3.990 ;
      RECT 4.300 3.595 4.470 4.115 ;
      RECT 0.490 3.660 0.660 4.245 ;
      RECT 4.300 4.475 4.470 5.375 ;
      RECT 3.870 4.705 4.040 5.820 ;
      RECT 3.425 5.570 3.595 5.900 ;
      RECT 0.490 4.475 0.660 6.045 ;
      RECT 0.060 4.695 0.230 6.480 ;
      RECT -0.385 6.230 -0.215 6.560 ;
      RECT 0.840 6.725 1.010 10.735 ;
      RECT 2.515 6.725 2.685 10.735 ;
      RECT 0.060 7.005 0.230 11.230 ;
      RECT 1.735 7.005 1.905 11.230 ;
      RECT -0.385 10.980 -0.215 11.310 ;
      RECT 1.290 10.980 1.460 11.310 ;
      RECT -0.355 11.585 4.425 11.755 ;
    LAYER met1 ;
      RECT -0.460 0.380 -0.140 0.670 ;
      RECT 1.215 0.380 1.535 0.670 ;
      RECT 0.000 2.715 2.745 3.420 ;
      RECT 0.000 6.250 2.745 6.955 ;
      RECT -0.460 11.000 -0.140 11.290 ;
      RECT 1.215 11.000 1.535 11.290 ;
  END
END starved_stage

END LIBRARY
