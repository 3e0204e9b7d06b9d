VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nwellring_w5_h5_r0p34
  CLASS BLOCK ;
  FOREIGN nwellring_w5_h5_r0p34 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.340 BY 6.340 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 6.010 0.670 ;
        RECT 0.330 0.670 0.670 5.670 ;
        RECT 5.670 0.670 6.010 6.010 ;
        RECT 0.330 5.670 5.670 6.010 ;
    END
  END vdd
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 6.010 0.670 ;
      RECT 0.330 0.670 0.670 5.670 ;
      RECT 5.670 0.670 6.010 6.010 ;
      RECT 0.330 5.670 5.670 6.010 ;
  END
END nwellring_w5_h5_r0p34

END LIBRARY
