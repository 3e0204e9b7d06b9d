VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_nfet_w2_l1_1to1_u2
  CLASS BLOCK ;
  FOREIGN mirror_nfet_w2_l1_1to1_u2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.200 BY 6.960 ;
  PIN dref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.695 1.695 8.045 2.015 ;
        RECT 0.695 5.945 7.405 6.265 ;
    END
  END dref
  PIN dout
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.165 1.195 5.485 1.515 ;
    END
  END dout
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.885 2.195 6.765 2.515 ;
    END
  END s
  PIN body
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 10.015 0.525 ;
        RECT 0.185 0.525 0.525 6.435 ;
        RECT 9.675 0.525 10.015 6.775 ;
        RECT 0.185 6.435 9.675 6.775 ;
      LAYER met2 ;
        RECT 0.195 0.695 10.005 1.015 ;
        RECT 0.195 5.445 10.005 5.765 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 10.015 0.525 ;
      RECT 0.185 0.525 0.525 6.435 ;
      RECT 9.675 0.525 10.015 6.775 ;
      RECT 1.400 2.810 1.570 4.840 ;
      RECT 2.680 2.810 2.850 4.840 ;
      RECT 3.960 2.810 4.130 4.840 ;
      RECT 5.240 2.810 5.410 4.840 ;
      RECT 6.520 2.810 6.690 4.840 ;
      RECT 7.800 2.810 7.970 4.840 ;
      RECT 9.080 2.810 9.250 4.840 ;
      RECT 1.620 5.015 2.630 5.185 ;
      RECT 2.900 5.015 3.910 5.185 ;
      RECT 4.180 5.015 5.190 5.185 ;
      RECT 5.460 5.015 6.470 5.185 ;
      RECT 6.740 5.015 7.750 5.185 ;
      RECT 8.020 5.015 9.030 5.185 ;
      RECT 0.185 6.435 9.675 6.775 ;
    LAYER met1 ;
      RECT 1.355 0.695 1.615 4.690 ;
      RECT 9.035 0.695 9.295 4.690 ;
      RECT 5.195 1.195 5.455 4.690 ;
      RECT 0.725 1.695 0.985 6.265 ;
      RECT 2.635 1.695 2.895 4.690 ;
      RECT 7.755 1.695 8.015 4.690 ;
      RECT 3.915 2.195 4.175 4.690 ;
      RECT 6.475 2.195 6.735 4.690 ;
      RECT 1.830 4.955 2.420 5.245 ;
      RECT 3.110 4.955 3.700 5.245 ;
      RECT 4.390 4.955 4.980 5.245 ;
      RECT 5.670 4.955 6.260 5.245 ;
      RECT 6.950 4.955 7.540 5.245 ;
      RECT 8.230 4.955 8.820 5.245 ;
      RECT 1.995 5.245 2.255 5.765 ;
      RECT 3.275 5.245 3.535 6.265 ;
      RECT 4.555 5.245 4.815 6.265 ;
      RECT 5.835 5.245 6.095 6.265 ;
      RECT 7.115 5.245 7.375 6.265 ;
      RECT 8.395 5.245 8.655 5.765 ;
  END
END mirror_nfet_w2_l1_1to1_u2

END LIBRARY
