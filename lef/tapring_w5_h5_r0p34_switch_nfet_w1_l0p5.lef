VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tapring_w5_h5_r0p34_switch_nfet_w1_l0p5
  CLASS BLOCK ;
  FOREIGN tapring_w5_h5_r0p34_switch_nfet_w1_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.050 BY 6.050 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.115 1.740 2.795 2.060 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.255 1.240 4.935 1.560 ;
    END
  END b
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.865 3.990 3.185 4.310 ;
    END
  END g
  PIN gd
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.505 4.490 4.545 4.810 ;
    END
  END gd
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
      RECT 2.550 2.365 2.720 3.375 ;
      RECT 3.330 2.365 3.500 3.375 ;
      RECT 1.190 2.955 1.360 3.285 ;
      RECT 1.970 2.955 2.140 3.285 ;
      RECT 3.910 2.955 4.080 3.285 ;
      RECT 4.690 2.955 4.860 3.285 ;
      RECT 1.500 3.560 1.830 3.730 ;
      RECT 2.860 3.560 3.190 3.730 ;
      RECT 4.220 3.560 4.550 3.730 ;
      RECT 0.185 5.525 5.525 5.865 ;
    LAYER met1 ;
      RECT 3.285 1.240 3.545 3.195 ;
      RECT 3.865 1.240 4.125 3.265 ;
      RECT 4.645 1.240 4.905 3.265 ;
      RECT 1.145 1.740 1.405 3.265 ;
      RECT 1.925 1.740 2.185 3.265 ;
      RECT 2.505 1.740 2.765 3.195 ;
      RECT 1.535 3.500 1.795 4.810 ;
      RECT 2.895 3.500 3.155 4.310 ;
      RECT 4.255 3.500 4.515 4.810 ;
  END
END tapring_w5_h5_r0p34_switch_nfet_w1_l0p5

END LIBRARY
