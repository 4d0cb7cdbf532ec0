VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO out_buffer
  CLASS BLOCK ;
  FOREIGN out_buffer 0 0 ;
  ORIGIN 0.535 0.270 ;
  SIZE 5.140 BY 14.315 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.460 0.380 -0.140 13.340 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.430 1.555 4.535 1.845 ;
        RECT 4.215 1.845 4.535 11.035 ;
        RECT 0.430 11.035 4.535 11.325 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 13.050 1.150 13.480 ;
        RECT -0.535 13.480 4.605 13.960 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.535 -0.240 4.605 0.240 ;
        RECT 0.000 0.240 1.150 0.670 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -0.400 -0.085 4.470 0.085 ;
      RECT -0.385 0.360 -0.215 0.690 ;
      RECT 0.060 0.440 0.230 1.555 ;
      RECT 0.920 0.440 1.090 1.555 ;
      RECT 0.490 0.885 0.660 1.785 ;
      RECT 0.490 11.095 0.660 12.925 ;
      RECT 0.060 11.235 0.230 13.280 ;
      RECT 0.920 11.235 1.090 13.280 ;
      RECT -0.385 13.030 -0.215 13.360 ;
      RECT -0.355 13.635 4.425 13.805 ;
  END
END out_buffer

END LIBRARY
