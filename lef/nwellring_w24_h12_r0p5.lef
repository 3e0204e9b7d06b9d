VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nwellring_w24_h12_r0p5
  CLASS BLOCK ;
  FOREIGN nwellring_w24_h12_r0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 25.660 BY 13.660 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 25.330 0.830 ;
        RECT 0.330 0.830 0.830 12.830 ;
        RECT 24.830 0.830 25.330 13.330 ;
        RECT 0.330 12.830 24.830 13.330 ;
    END
  END vdd
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 25.330 0.830 ;
      RECT 0.330 0.830 0.830 12.830 ;
      RECT 24.830 0.830 25.330 13.330 ;
      RECT 0.330 12.830 24.830 13.330 ;
  END
END nwellring_w24_h12_r0p5

END LIBRARY
