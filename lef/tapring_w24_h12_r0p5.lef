VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tapring_w24_h12_r0p5
  CLASS BLOCK ;
  FOREIGN tapring_w24_h12_r0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 25.370 BY 13.370 ;
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 25.185 0.685 ;
        RECT 0.185 0.685 0.685 12.685 ;
        RECT 24.685 0.685 25.185 13.185 ;
        RECT 0.185 12.685 24.685 13.185 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 25.185 0.685 ;
      RECT 0.185 0.685 0.685 12.685 ;
      RECT 24.685 0.685 25.185 13.185 ;
      RECT 0.185 12.685 24.685 13.185 ;
  END
END tapring_w24_h12_r0p5

END LIBRARY
