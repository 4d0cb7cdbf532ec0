VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO starved_stage
  CLASS BLOCK ;
  FOREIGN starved_stage 0 0 ;
  ORIGIN 0.535 0.270 ;
  SIZE 7.245 BY 16.315 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.460 3.130 -0.140 8.590 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.350 3.130 5.670 4.565 ;
        RECT 0.430 4.565 5.670 5.255 ;
        RECT 5.350 5.255 5.670 6.430 ;
    END
  END OUT
  PIN LD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.240 3.885 6.530 5.255 ;
    END
  END LD
  PIN VBP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT -0.535 15.065 6.605 15.325 ;
    END
  END VBP
  PIN VBN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT -0.535 0.395 6.605 0.655 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 15.050 0.290 15.480 ;
        RECT 2.675 15.050 2.965 15.480 ;
        RECT 5.810 6.140 6.100 15.480 ;
        RECT -0.535 15.480 6.605 15.960 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.535 -0.240 6.605 0.240 ;
        RECT 0.000 0.240 0.290 0.670 ;
        RECT 2.675 0.240 2.965 0.670 ;
        RECT 5.810 0.240 6.100 3.420 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -0.400 -0.085 6.470 0.085 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 2.290 0.360 2.460 0.690 ;
      RECT 0.060 0.440 0.230 2.815 ;
      RECT 2.735 0.440 2.905 2.815 ;
      RECT 1.840 0.785 2.010 2.945 ;
      RECT 4.515 0.785 4.685 2.945 ;
      RECT -0.385 3.110 -0.215 3.440 ;
      RECT 5.425 3.110 5.595 3.440 ;
      RECT 5.870 3.190 6.040 3.925 ;
      RECT 6.300 3.595 6.470 4.115 ;
      RECT 0.060 3.190 0.230 4.605 ;
      RECT 0.490 3.595 0.660 4.795 ;
      RECT 6.300 5.025 6.470 5.925 ;
      RECT 5.870 5.255 6.040 6.370 ;
      RECT 5.425 6.120 5.595 6.450 ;
      RECT 0.490 5.025 0.660 8.025 ;
      RECT 0.060 5.315 0.230 8.530 ;
      RECT -0.385 8.280 -0.215 8.610 ;
      RECT 1.840 8.775 2.010 14.805 ;
      RECT 4.515 8.775 4.685 14.805 ;
      RECT 0.060 9.035 0.230 15.280 ;
      RECT 2.735 9.035 2.905 15.280 ;
      RECT -0.385 15.030 -0.215 15.360 ;
      RECT 2.290 15.030 2.460 15.360 ;
      RECT -0.355 15.635 6.425 15.805 ;
    LAYER met1 ;
      RECT -0.460 0.380 -0.140 0.670 ;
      RECT 2.215 0.380 2.535 0.670 ;
      RECT 0.000 2.715 4.745 3.420 ;
      RECT 0.000 8.300 4.745 9.005 ;
      RECT -0.460 15.050 -0.140 15.340 ;
      RECT 2.215 15.050 2.535 15.340 ;
  END
END starved_stage

END LIBRARY
