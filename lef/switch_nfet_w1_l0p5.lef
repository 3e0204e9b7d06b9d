VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO switch_nfet_w1_l0p5
  CLASS BLOCK ;
  FOREIGN switch_nfet_w1_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.570 BY 4.960 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.875 1.195 2.555 1.515 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.015 0.695 4.695 1.015 ;
    END
  END b
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.625 3.445 2.945 3.765 ;
    END
  END g
  PIN gd
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.265 3.945 4.305 4.265 ;
    END
  END gd
  PIN body
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 5.385 0.525 ;
        RECT 0.185 0.525 0.525 4.435 ;
        RECT 5.045 0.525 5.385 4.775 ;
        RECT 0.185 4.435 5.045 4.775 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 5.385 0.525 ;
      RECT 0.185 0.525 0.525 4.435 ;
      RECT 5.045 0.525 5.385 4.775 ;
      RECT 2.310 1.820 2.480 2.830 ;
      RECT 3.090 1.820 3.260 2.830 ;
      RECT 0.950 2.410 1.120 2.740 ;
      RECT 1.730 2.410 1.900 2.740 ;
      RECT 3.670 2.410 3.840 2.740 ;
      RECT 4.450 2.410 4.620 2.740 ;
      RECT 1.260 3.015 1.590 3.185 ;
      RECT 2.620 3.015 2.950 3.185 ;
      RECT 3.980 3.015 4.310 3.185 ;
      RECT 0.185 4.435 5.045 4.775 ;
    LAYER met1 ;
      RECT 3.045 0.695 3.305 2.650 ;
      RECT 3.625 0.695 3.885 2.720 ;
      RECT 4.405 0.695 4.665 2.720 ;
      RECT 0.905 1.195 1.165 2.720 ;
      RECT 1.685 1.195 1.945 2.720 ;
      RECT 2.265 1.195 2.525 2.650 ;
      RECT 1.295 2.955 1.555 4.265 ;
      RECT 2.655 2.955 2.915 3.765 ;
      RECT 4.015 2.955 4.275 4.265 ;
  END
END switch_nfet_w1_l0p5

END LIBRARY
