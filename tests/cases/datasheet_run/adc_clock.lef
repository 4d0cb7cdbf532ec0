VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO adc_clock
  CLASS BLOCK ;
  FOREIGN adc_clock 0 0 ;
  ORIGIN 14.730 15.565 ;
  SIZE 59.500 BY 46.900 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -13.000 -14.190 43.390 -13.900 ;
        RECT -13.000 -13.900 -12.710 29.670 ;
        RECT 43.100 -13.900 43.390 29.670 ;
        RECT -13.000 29.670 43.390 29.960 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -5.675 -0.240 41.205 0.240 ;
    END
  END VSS
  PIN VCTRL
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 7.615 -11.940 7.875 -4.135 ;
    END
  END VCTRL
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -10.745 16.115 -6.640 16.405 ;
        RECT -10.745 16.405 -10.425 25.595 ;
    END
  END OUT
  OBS
    LAYER met1 ;
      RECT -14.730 -15.565 44.770 31.335 ;
  END
END adc_clock

END LIBRARY
