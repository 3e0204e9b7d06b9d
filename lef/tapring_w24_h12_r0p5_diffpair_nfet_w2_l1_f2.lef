VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tapring_w24_h12_r0p5_diffpair_nfet_w2_l1_f2
  CLASS BLOCK ;
  FOREIGN tapring_w24_h12_r0p5_diffpair_nfet_w2_l1_f2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 25.370 BY 13.370 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.965 4.650 15.405 4.970 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.525 4.150 12.845 4.470 ;
    END
  END db
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.605 8.900 14.765 9.220 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.885 9.400 13.485 9.720 ;
    END
  END gb
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.245 5.150 14.125 5.470 ;
    END
  END s
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 25.185 0.685 ;
        RECT 0.185 0.685 0.685 12.685 ;
        RECT 24.685 0.685 25.185 13.185 ;
        RECT 0.185 12.685 24.685 13.185 ;
      LAYER met2 ;
        RECT 0.275 3.650 25.095 3.970 ;
        RECT 0.275 8.400 25.095 8.720 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 25.185 0.685 ;
      RECT 0.185 0.685 0.685 12.685 ;
      RECT 24.685 0.685 25.185 13.185 ;
      RECT 8.760 5.765 8.930 7.795 ;
      RECT 10.040 5.765 10.210 7.795 ;
      RECT 11.320 5.765 11.490 7.795 ;
      RECT 12.600 5.765 12.770 7.795 ;
      RECT 13.880 5.765 14.050 7.795 ;
      RECT 15.160 5.765 15.330 7.795 ;
      RECT 16.440 5.765 16.610 7.795 ;
      RECT 8.980 7.970 9.990 8.140 ;
      RECT 10.260 7.970 11.270 8.140 ;
      RECT 11.540 7.970 12.550 8.140 ;
      RECT 12.820 7.970 13.830 8.140 ;
      RECT 14.100 7.970 15.110 8.140 ;
      RECT 15.380 7.970 16.390 8.140 ;
      RECT 0.185 12.685 24.685 13.185 ;
    LAYER met1 ;
      RECT 8.715 3.650 8.975 7.645 ;
      RECT 16.395 3.650 16.655 7.645 ;
      RECT 12.555 4.150 12.815 7.645 ;
      RECT 9.995 4.650 10.255 7.645 ;
      RECT 15.115 4.650 15.375 7.645 ;
      RECT 11.275 5.150 11.535 7.645 ;
      RECT 13.835 5.150 14.095 7.645 ;
      RECT 9.190 7.910 9.780 8.200 ;
      RECT 10.470 7.910 11.060 8.200 ;
      RECT 11.750 7.910 12.340 8.200 ;
      RECT 13.030 7.910 13.620 8.200 ;
      RECT 14.310 7.910 14.900 8.200 ;
      RECT 15.590 7.910 16.180 8.200 ;
      RECT 9.355 8.200 9.615 8.720 ;
      RECT 10.635 8.200 10.895 9.220 ;
      RECT 11.915 8.200 12.175 9.720 ;
      RECT 13.195 8.200 13.455 9.720 ;
      RECT 14.475 8.200 14.735 9.220 ;
      RECT 15.755 8.200 16.015 8.720 ;
  END
END tapring_w24_h12_r0p5_diffpair_nfet_w2_l1_f2

END LIBRARY
