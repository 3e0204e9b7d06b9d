VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_nfet_w2_l1_1to4_u2
  CLASS BLOCK ;
  FOREIGN mirror_nfet_w2_l1_1to4_u2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 17.880 BY 6.960 ;
  PIN dref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.695 1.695 9.325 2.015 ;
        RECT 0.695 5.945 15.085 6.265 ;
    END
  END dref
  PIN dout
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.885 1.195 14.445 1.515 ;
    END
  END dout
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.605 2.195 15.725 2.515 ;
    END
  END s
  PIN body
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 17.695 0.525 ;
        RECT 0.185 0.525 0.525 6.435 ;
        RECT 17.355 0.525 17.695 6.775 ;
        RECT 0.185 6.435 17.355 6.775 ;
      LAYER met2 ;
        RECT 0.195 0.695 17.685 1.015 ;
        RECT 0.195 5.445 17.685 5.765 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 17.695 0.525 ;
      RECT 0.185 0.525 0.525 6.435 ;
      RECT 17.355 0.525 17.695 6.775 ;
      RECT 1.400 2.810 1.570 4.840 ;
      RECT 2.680 2.810 2.850 4.840 ;
      RECT 3.960 2.810 4.130 4.840 ;
      RECT 5.240 2.810 5.410 4.840 ;
      RECT 6.520 2.810 6.690 4.840 ;
      RECT 7.800 2.810 7.970 4.840 ;
      RECT 9.080 2.810 9.250 4.840 ;
      RECT 10.360 2.810 10.530 4.840 ;
      RECT 11.640 2.810 11.810 4.840 ;
      RECT 12.920 2.810 13.090 4.840 ;
      RECT 14.200 2.810 14.370 4.840 ;
      RECT 15.480 2.810 15.650 4.840 ;
      RECT 16.760 2.810 16.930 4.840 ;
      RECT 1.620 5.015 2.630 5.185 ;
      RECT 2.900 5.015 3.910 5.185 ;
      RECT 4.180 5.015 5.190 5.185 ;
      RECT 5.460 5.015 6.470 5.185 ;
      RECT 6.740 5.015 7.750 5.185 ;
      RECT 8.020 5.015 9.030 5.185 ;
      RECT 9.300 5.015 10.310 5.185 ;
      RECT 10.580 5.015 11.590 5.185 ;
      RECT 11.860 5.015 12.870 5.185 ;
      RECT 13.140 5.015 14.150 5.185 ;
      RECT 14.420 5.015 15.430 5.185 ;
      RECT 15.700 5.015 16.710 5.185 ;
      RECT 0.185 6.435 17.355 6.775 ;
    LAYER met1 ;
      RECT 1.355 0.695 1.615 4.690 ;
      RECT 16.715 0.695 16.975 4.690 ;
      RECT 3.915 1.195 4.175 4.690 ;
      RECT 6.475 1.195 6.735 4.690 ;
      RECT 11.595 1.195 11.855 4.690 ;
      RECT 14.155 1.195 14.415 4.690 ;
      RECT 0.725 1.695 0.985 6.265 ;
      RECT 9.035 1.695 9.295 4.690 ;
      RECT 2.635 2.195 2.895 4.690 ;
      RECT 5.195 2.195 5.455 4.690 ;
      RECT 7.755 2.195 8.015 4.690 ;
      RECT 10.315 2.195 10.575 4.690 ;
      RECT 12.875 2.195 13.135 4.690 ;
      RECT 15.435 2.195 15.695 4.690 ;
      RECT 1.830 4.955 2.420 5.245 ;
      RECT 3.110 4.955 3.700 5.245 ;
      RECT 4.390 4.955 4.980 5.245 ;
      RECT 5.670 4.955 6.260 5.245 ;
      RECT 6.950 4.955 7.540 5.245 ;
      RECT 8.230 4.955 8.820 5.245 ;
      RECT 9.510 4.955 10.100 5.245 ;
      RECT 10.790 4.955 11.380 5.245 ;
      RECT 12.070 4.955 12.660 5.245 ;
      RECT 13.350 4.955 13.940 5.245 ;
      RECT 14.630 4.955 15.220 5.245 ;
      RECT 15.910 4.955 16.500 5.245 ;
      RECT 1.995 5.245 2.255 5.765 ;
      RECT 3.275 5.245 3.535 6.265 ;
      RECT 4.555 5.245 4.815 6.265 ;
      RECT 5.835 5.245 6.095 6.265 ;
      RECT 7.115 5.245 7.375 6.265 ;
      RECT 8.395 5.245 8.655 6.265 ;
      RECT 9.675 5.245 9.935 6.265 ;
      RECT 10.955 5.245 11.215 6.265 ;
      RECT 12.235 5.245 12.495 6.265 ;
      RECT 13.515 5.245 13.775 6.265 ;
      RECT 14.795 5.245 15.055 6.265 ;
      RECT 16.075 5.245 16.335 5.765 ;
  END
END mirror_nfet_w2_l1_1to4_u2

END LIBRARY
