VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tapring_w5_h5_r0p34
  CLASS BLOCK ;
  FOREIGN tapring_w5_h5_r0p34 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.050 BY 6.050 ;
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 5.865 0.525 ;
        RECT 0.185 0.525 0.525 5.525 ;
        RECT 5.525 0.525 5.865 5.865 ;
        RECT 0.185 5.525 5.525 5.865 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 5.865 0.525 ;
      RECT 0.185 0.525 0.525 5.525 ;
      RECT 5.525 0.525 5.865 5.865 ;
      RECT 0.185 5.525 5.525 5.865 ;
  END
END tapring_w5_h5_r0p34

END LIBRARY
