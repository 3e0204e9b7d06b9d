VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO switch_nfet_w4_l0p5
  CLASS BLOCK ;
  FOREIGN switch_nfet_w4_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.570 BY 7.960 ;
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
        RECT 2.625 6.445 2.945 6.765 ;
    END
  END g
  PIN gd
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.265 6.945 4.305 7.265 ;
    END
  END gd
  PIN body
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 5.385 0.525 ;
        RECT 0.185 0.525 0.525 7.435 ;
        RECT 5.045 0.525 5.385 7.435 ;
        RECT 0.185 7.435 5.385 7.775 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 5.385 0.525 ;
      RECT 0.185 0.525 0.525 7.435 ;
      RECT 5.045 0.525 5.385 7.435 ;
      RECT 2.310 1.960 2.480 5.690 ;
      RECT 3.090 1.960 3.260 5.690 ;
      RECT 0.950 3.810 1.120 5.840 ;
      RECT 1.730 3.810 1.900 5.840 ;
      RECT 3.670 3.810 3.840 5.840 ;
      RECT 4.450 3.810 4.620 5.840 ;
      RECT 1.260 6.015 1.590 6.185 ;
      RECT 2.620 6.015 2.950 6.185 ;
      RECT 3.980 6.015 4.310 6.185 ;
      RECT 0.185 7.435 5.385 7.775 ;
    LAYER met1 ;
      RECT 3.045 0.695 3.305 5.590 ;
      RECT 3.625 0.695 3.885 5.690 ;
      RECT 4.405 0.695 4.665 5.690 ;
      RECT 0.905 1.195 1.165 5.690 ;
      RECT 1.685 1.195 1.945 5.690 ;
      RECT 2.265 1.195 2.525 5.590 ;
      RECT 1.295 5.955 1.555 7.265 ;
      RECT 2.655 5.955 2.915 6.765 ;
      RECT 4.015 5.955 4.275 7.265 ;
  END
END switch_nfet_w4_l0p5

END LIBRARY
