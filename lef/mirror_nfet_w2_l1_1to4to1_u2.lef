VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_nfet_w2_l1_1to4to1_u2
  CLASS BLOCK ;
  FOREIGN mirror_nfet_w2_l1_1to4to1_u2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.440 BY 7.460 ;
  PIN dref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.695 2.195 18.285 2.515 ;
        RECT 0.695 6.445 17.645 6.765 ;
    END
  END dref
  PIN dout1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.165 1.695 15.725 2.015 ;
    END
  END dout1
  PIN dout2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.285 1.195 10.605 1.515 ;
    END
  END dout2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.885 2.695 17.005 3.015 ;
    END
  END s
  PIN body
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 20.255 0.525 ;
        RECT 0.185 0.525 0.525 6.935 ;
        RECT 19.915 0.525 20.255 7.275 ;
        RECT 0.185 6.935 19.915 7.275 ;
      LAYER met2 ;
        RECT 0.195 0.695 20.245 1.015 ;
        RECT 0.195 5.945 20.245 6.265 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 20.255 0.525 ;
      RECT 0.185 0.525 0.525 6.935 ;
      RECT 19.915 0.525 20.255 7.275 ;
      RECT 1.400 3.310 1.570 5.340 ;
      RECT 2.680 3.310 2.850 5.340 ;
      RECT 3.960 3.310 4.130 5.340 ;
      RECT 5.240 3.310 5.410 5.340 ;
      RECT 6.520 3.310 6.690 5.340 ;
      RECT 7.800 3.310 7.970 5.340 ;
      RECT 9.080 3.310 9.250 5.340 ;
      RECT 10.360 3.310 10.530 5.340 ;
      RECT 11.640 3.310 11.810 5.340 ;
      RECT 12.920 3.310 13.090 5.340 ;
      RECT 14.200 3.310 14.370 5.340 ;
      RECT 15.480 3.310 15.650 5.340 ;
      RECT 16.760 3.310 16.930 5.340 ;
      RECT 18.040 3.310 18.210 5.340 ;
      RECT 19.320 3.310 19.490 5.340 ;
      RECT 1.620 5.515 2.630 5.685 ;
      RECT 2.900 5.515 3.910 5.685 ;
      RECT 4.180 5.515 5.190 5.685 ;
      RECT 5.460 5.515 6.470 5.685 ;
      RECT 6.740 5.515 7.750 5.685 ;
      RECT 8.020 5.515 9.030 5.685 ;
      RECT 9.300 5.515 10.310 5.685 ;
      RECT 10.580 5.515 11.590 5.685 ;
      RECT 11.860 5.515 12.870 5.685 ;
      RECT 13.140 5.515 14.150 5.685 ;
      RECT 14.420 5.515 15.430 5.685 ;
      RECT 15.700 5.515 16.710 5.685 ;
      RECT 16.980 5.515 17.990 5.685 ;
      RECT 18.260 5.515 19.270 5.685 ;
      RECT 0.185 6.935 19.915 7.275 ;
    LAYER met1 ;
      RECT 1.355 0.695 1.615 5.190 ;
      RECT 19.275 0.695 19.535 5.190 ;
      RECT 10.315 1.195 10.575 5.190 ;
      RECT 5.195 1.695 5.455 5.190 ;
      RECT 7.755 1.695 8.015 5.190 ;
      RECT 12.875 1.695 13.135 5.190 ;
      RECT 15.435 1.695 15.695 5.190 ;
      RECT 0.725 2.195 0.985 6.765 ;
      RECT 2.635 2.195 2.895 5.190 ;
      RECT 17.995 2.195 18.255 5.190 ;
      RECT 3.915 2.695 4.175 5.190 ;
      RECT 6.475 2.695 6.735 5.190 ;
      RECT 9.035 2.695 9.295 5.190 ;
      RECT 11.595 2.695 11.855 5.190 ;
      RECT 14.155 2.695 14.415 5.190 ;
      RECT 16.715 2.695 16.975 5.190 ;
      RECT 1.830 5.455 2.420 5.745 ;
      RECT 3.110 5.455 3.700 5.745 ;
      RECT 4.390 5.455 4.980 5.745 ;
      RECT 5.670 5.455 6.260 5.745 ;
      RECT 6.950 5.455 7.540 5.745 ;
      RECT 8.230 5.455 8.820 5.745 ;
      RECT 9.510 5.455 10.100 5.745 ;
      RECT 10.790 5.455 11.380 5.745 ;
      RECT 12.070 5.455 12.660 5.745 ;
      RECT 13.350 5.455 13.940 5.745 ;
      RECT 14.630 5.455 15.220 5.745 ;
      RECT 15.910 5.455 16.500 5.745 ;
      RECT 17.190 5.455 17.780 5.745 ;
      RECT 18.470 5.455 19.060 5.745 ;
      RECT 1.995 5.745 2.255 6.265 ;
      RECT 3.275 5.745 3.535 6.765 ;
      RECT 4.555 5.745 4.815 6.765 ;
      RECT 5.835 5.745 6.095 6.765 ;
      RECT 7.115 5.745 7.375 6.765 ;
      RECT 8.395 5.745 8.655 6.765 ;
      RECT 9.675 5.745 9.935 6.765 ;
      RECT 10.955 5.745 11.215 6.765 ;
      RECT 12.235 5.745 12.495 6.765 ;
      RECT 13.515 5.745 13.775 6.765 ;
      RECT 14.795 5.745 15.055 6.765 ;
      RECT 16.075 5.745 16.335 6.765 ;
      RECT 17.355 5.745 17.615 6.765 ;
      RECT 18.635 5.745 18.895 6.265 ;
  END
END mirror_nfet_w2_l1_1to4to1_u2

END LIBRARY
