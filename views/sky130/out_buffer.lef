VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO out_buffer
  CLASS BLOCK ;
  FOREIGN out_buffer 0 0 ;
  ORIGIN 0.535 0.270 ;
  SIZE 7.140 BY 16.315 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.460 0.380 -0.140 15.340 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.430 1.555 6.535 1.845 ;
        RECT 6.215 1.845 6.535 13.035 ;
        RECT 0.430 13.035 6.535 13.325 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 15.050 1.150 15.480 ;
        RECT -0.535 15.480 6.605 15.960 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.535 -0.240 6.605 0.240 ;
        RECT 0.000 0.240 1.150 0.670 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -0.400 -0.085 6.470 0.085 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 0.060 0.440 0.230 1.555 ;
      RECT 0.920 0.440 1.090 1.555 ;
      RECT 0.490 0.885 0.660 1.785 ;
      RECT 0.490 13.095 0.660 14.925 ;
      RECT 0.060 13.235 0.230 15.280 ;
      RECT 0.920 13.235 1.090 15.280 ;
      RECT -0.385 15.030 -0.215 15.360 ;
      RECT -0.355 15.635 6.425 15.805 ;
  END
END out_buffer

END LIBRARY
