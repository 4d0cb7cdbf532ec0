VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO starved_stage
  CLASS BLOCK ;
  FOREIGN starved_stage 0 0 ;
  ORIGIN 0.535 0.270 ;
  SIZE 5.245 BY 14.315 ;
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
        RECT 3.350 3.130 3.670 4.565 ;
        RECT 0.430 4.565 3.670 5.255 ;
        RECT 3.350 5.255 3.670 6.430 ;
    END
  END OUT
  PIN LD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.240 3.885 4.530 5.255 ;
    END
  END LD
  PIN VBP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT -0.535 13.065 4.605 13.325 ;
    END
  END VBP
  PIN VBN
    DIRECTION INOUT ;
    USE ANALOG ;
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
        RECT 0.000 13.050 0.290 13.480 ;
        RECT 1.675 13.050 1.965 13.480 ;
        RECT 3.810 6.140 4.100 13.480 ;
        RECT -0.535 13.480 4.605 13.960 ;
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
      RECT 4.300 3.595 4.470 4.115 ;
      RECT 0.060 3.190 0.230 4.605 ;
      RECT 0.490 3.595 0.660 4.795 ;
      RECT 4.300 5.025 4.470 5.925 ;
      RECT 3.870 5.255 4.040 6.370 ;
      RECT 3.425 6.120 3.595 6.450 ;
      RECT 0.490 5.025 0.660 8.025 ;
      RECT 0.060 5.315 0.230 8.530 ;
      RECT -0.385 8.280 -0.215 8.610 ;
      RECT 0.840 8.775 1.010 12.785 ;
      RECT 2.515 8.775 2.685 12.785 ;
      RECT 0.060 9.055 0.230 13.280 ;
      RECT 1.735 9.055 1.905 13.280 ;
      RECT -0.385 13.030 -0.215 13.360 ;
      RECT 1.290 13.030 1.460 13.360 ;
      RECT -0.355 13.635 4.425 13.805 ;
    LAYER met1 ;
      RECT -0.460 0.380 -0.140 0.670 ;
      RECT 1.215 0.380 1.535 0.670 ;
      RECT 0.000 2.715 2.745 3.420 ;
      RECT 0.000 8.300 2.745 9.005 ;
      RECT -0.460 13.050 -0.140 13.340 ;
      RECT 1.215 13.050 1.535 13.340 ;
  END
END starved_stage

END LIBRARY
