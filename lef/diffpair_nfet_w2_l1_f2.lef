VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_nfet_w2_l1_f2
  CLASS BLOCK ;
  FOREIGN diffpair_nfet_w2_l1_f2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.750 BY 7.460 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.155 1.695 7.595 2.015 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.715 1.195 5.035 1.515 ;
    END
  END db
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.795 5.945 6.955 6.265 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.075 6.445 5.675 6.765 ;
    END
  END gb
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.435 2.195 6.315 2.515 ;
    END
  END s
  PIN body
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 9.565 0.525 ;
        RECT 0.185 0.525 0.525 6.935 ;
        RECT 9.225 0.525 9.565 7.275 ;
        RECT 0.185 6.935 9.225 7.275 ;
      LAYER met2 ;
        RECT 0.195 0.695 9.555 1.015 ;
        RECT 0.195 5.445 9.555 5.765 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 9.565 0.525 ;
      RECT 0.185 0.525 0.525 6.935 ;
      RECT 9.225 0.525 9.565 7.275 ;
      RECT 0.950 2.810 1.120 4.840 ;
      RECT 2.230 2.810 2.400 4.840 ;
      RECT 3.510 2.810 3.680 4.840 ;
      RECT 4.790 2.810 4.960 4.840 ;
      RECT 6.070 2.810 6.240 4.840 ;
      RECT 7.350 2.810 7.520 4.840 ;
      RECT 8.630 2.810 8.800 4.840 ;
      RECT 1.170 5.015 2.180 5.185 ;
      RECT 2.450 5.015 3.460 5.185 ;
      RECT 3.730 5.015 4.740 5.185 ;
      RECT 5.010 5.015 6.020 5.185 ;
      RECT 6.290 5.015 7.300 5.185 ;
      RECT 7.570 5.015 8.580 5.185 ;
      RECT 0.185 6.935 9.225 7.275 ;
    LAYER met1 ;
      RECT 0.905 0.695 1.165 4.690 ;
      RECT 8.585 0.695 8.845 4.690 ;
      RECT 4.745 1.195 5.005 4.690 ;
      RECT 2.185 1.695 2.445 4.690 ;
      RECT 7.305 1.695 7.565 4.690 ;
      RECT 3.465 2.195 3.725 4.690 ;
      RECT 6.025 2.195 6.285 4.690 ;
      RECT 1.380 4.955 1.970 5.245 ;
      RECT 2.660 4.955 3.250 5.245 ;
      RECT 3.940 4.955 4.530 5.245 ;
      RECT 5.220 4.955 5.810 5.245 ;
      RECT 6.500 4.955 7.090 5.245 ;
      RECT 7.780 4.955 8.370 5.245 ;
      RECT 1.545 5.245 1.805 5.765 ;
      RECT 2.825 5.245 3.085 6.265 ;
      RECT 4.105 5.245 4.365 6.765 ;
      RECT 5.385 5.245 5.645 6.765 ;
      RECT 6.665 5.245 6.925 6.265 ;
      RECT 7.945 5.245 8.205 5.765 ;
  END
END diffpair_nfet_w2_l1_f2

END LIBRARY
