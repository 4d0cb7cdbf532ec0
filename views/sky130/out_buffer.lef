VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO out_buffer
  CLASS BLOCK ;
  FOREIGN out_buffer 0 0 ;
  ORIGIN 0.535 0.270 ;
  SIZE 5.140 BY 12.265 ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.460 0.380 -0.140 11.290 ;
    END
  END A
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.430 1.555 4.535 1.845 ;
        RECT 4.215 1.845 4.535 8.985 ;
        RECT 0.430 8.985 4.535 9.275 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 11.000 1.150 11.430 ;
        RECT -0.535 11.430 4.605 11.910 ;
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
      RECT 0.490 9.045 0.660 10.875 ;
      RECT 0.060 9.185 0.230 11.230 ;
      RECT 0.920 9.185 1.090 11.230 ;
      RECT -0.385 10.980 -0.215 11.310 ;
      RECT -0.355 11.585 4.425 11.755 ;
  END
END out_buffer

END LIBRARY
