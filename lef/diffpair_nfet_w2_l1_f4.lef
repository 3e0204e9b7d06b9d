VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_nfet_w2_l1_f4
  CLASS BLOCK ;
  FOREIGN diffpair_nfet_w2_l1_f4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 12.270 BY 13.710 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.775 1.695 9.125 2.015 ;
        RECT 1.775 11.695 6.565 12.015 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.245 1.195 11.035 1.515 ;
        RECT 3.685 12.195 11.035 12.515 ;
    END
  END db
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.235 5.945 8.485 6.265 ;
        RECT 1.235 7.445 7.205 7.765 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.605 6.445 11.575 6.765 ;
        RECT 4.325 6.945 11.575 7.265 ;
    END
  END gb
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.695 2.195 7.845 2.515 ;
        RECT 0.695 11.195 7.845 11.515 ;
    END
  END s
  PIN body
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 12.085 0.525 ;
        RECT 0.185 0.525 0.525 13.185 ;
        RECT 11.745 0.525 12.085 13.185 ;
        RECT 0.185 13.185 12.085 13.525 ;
      LAYER met2 ;
        RECT 0.195 0.695 12.075 1.015 ;
        RECT 0.195 5.445 12.075 5.765 ;
        RECT 0.195 7.945 12.075 8.265 ;
        RECT 0.195 12.695 12.075 13.015 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 12.085 0.525 ;
      RECT 0.185 0.525 0.525 13.185 ;
      RECT 11.745 0.525 12.085 13.185 ;
      RECT 2.480 2.810 2.650 4.840 ;
      RECT 3.760 2.810 3.930 4.840 ;
      RECT 5.040 2.810 5.210 4.840 ;
      RECT 6.320 2.810 6.490 4.840 ;
      RECT 7.600 2.810 7.770 4.840 ;
      RECT 8.880 2.810 9.050 4.840 ;
      RECT 10.160 2.810 10.330 4.840 ;
      RECT 2.700 5.015 3.710 5.185 ;
      RECT 3.980 5.015 4.990 5.185 ;
      RECT 5.260 5.015 6.270 5.185 ;
      RECT 6.540 5.015 7.550 5.185 ;
      RECT 7.820 5.015 8.830 5.185 ;
      RECT 9.100 5.015 10.110 5.185 ;
      RECT 2.700 8.525 3.710 8.695 ;
      RECT 3.980 8.525 4.990 8.695 ;
      RECT 5.260 8.525 6.270 8.695 ;
      RECT 6.540 8.525 7.550 8.695 ;
      RECT 7.820 8.525 8.830 8.695 ;
      RECT 9.100 8.525 10.110 8.695 ;
      RECT 2.480 8.870 2.650 10.900 ;
      RECT 3.760 8.870 3.930 10.900 ;
      RECT 5.040 8.870 5.210 10.900 ;
      RECT 6.320 8.870 6.490 10.900 ;
      RECT 7.600 8.870 7.770 10.900 ;
      RECT 8.880 8.870 9.050 10.900 ;
      RECT 10.160 8.870 10.330 10.900 ;
      RECT 0.185 13.185 12.085 13.525 ;
    LAYER met1 ;
      RECT 2.435 0.695 2.695 4.690 ;
      RECT 10.115 0.695 10.375 4.690 ;
      RECT 6.275 1.195 6.535 4.690 ;
      RECT 10.745 1.195 11.005 12.515 ;
      RECT 1.805 1.695 2.065 12.015 ;
      RECT 3.715 1.695 3.975 4.690 ;
      RECT 8.835 1.695 9.095 4.690 ;
      RECT 0.725 2.195 0.985 11.515 ;
      RECT 4.995 2.195 5.255 4.690 ;
      RECT 7.555 2.195 7.815 4.690 ;
      RECT 2.910 4.955 3.500 5.245 ;
      RECT 4.190 4.955 4.780 5.245 ;
      RECT 5.470 4.955 6.060 5.245 ;
      RECT 6.750 4.955 7.340 5.245 ;
      RECT 8.030 4.955 8.620 5.245 ;
      RECT 9.310 4.955 9.900 5.245 ;
      RECT 3.075 5.245 3.335 5.765 ;
      RECT 4.355 5.245 4.615 6.265 ;
      RECT 5.635 5.245 5.895 6.765 ;
      RECT 6.915 5.245 7.175 6.765 ;
      RECT 8.195 5.245 8.455 6.265 ;
      RECT 9.475 5.245 9.735 5.765 ;
      RECT 1.265 5.945 1.525 7.765 ;
      RECT 11.285 6.445 11.545 7.265 ;
      RECT 4.355 6.945 4.615 8.465 ;
      RECT 8.195 6.945 8.455 8.465 ;
      RECT 5.635 7.445 5.895 8.465 ;
      RECT 6.915 7.445 7.175 8.465 ;
      RECT 3.075 7.945 3.335 8.465 ;
      RECT 9.475 7.945 9.735 8.465 ;
      RECT 2.910 8.465 3.500 8.755 ;
      RECT 4.190 8.465 4.780 8.755 ;
      RECT 5.470 8.465 6.060 8.755 ;
      RECT 6.750 8.465 7.340 8.755 ;
      RECT 8.030 8.465 8.620 8.755 ;
      RECT 9.310 8.465 9.900 8.755 ;
      RECT 2.435 9.020 2.695 13.015 ;
      RECT 3.715 9.020 3.975 12.515 ;
      RECT 4.995 9.020 5.255 11.515 ;
      RECT 6.275 9.020 6.535 12.015 ;
      RECT 7.555 9.020 7.815 11.515 ;
      RECT 8.835 9.020 9.095 12.515 ;
      RECT 10.115 9.020 10.375 13.015 ;
  END
END diffpair_nfet_w2_l1_f4

END LIBRARY
