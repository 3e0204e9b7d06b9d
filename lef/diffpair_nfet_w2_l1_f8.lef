VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_nfet_w2_l1_f8
  CLASS BLOCK ;
  FOREIGN diffpair_nfet_w2_l1_f8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.970 BY 26.210 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.575 1.695 8.925 2.015 ;
        RECT 1.575 11.695 6.365 12.015 ;
        RECT 1.575 14.195 8.925 14.515 ;
        RECT 1.575 24.195 6.365 24.515 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.045 1.195 10.835 1.515 ;
        RECT 3.485 12.195 10.835 12.515 ;
        RECT 6.045 13.695 10.835 14.015 ;
        RECT 3.485 24.695 10.835 25.015 ;
    END
  END db
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.135 5.945 8.285 6.265 ;
        RECT 1.135 7.445 7.005 7.765 ;
        RECT 1.135 18.445 8.285 18.765 ;
        RECT 1.135 19.945 7.005 20.265 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.405 6.445 11.275 6.765 ;
        RECT 4.125 6.945 11.275 7.265 ;
        RECT 5.405 18.945 11.275 19.265 ;
        RECT 4.125 19.445 11.275 19.765 ;
    END
  END gb
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.695 2.195 7.645 2.515 ;
        RECT 0.695 11.195 7.645 11.515 ;
        RECT 0.695 14.695 7.645 15.015 ;
        RECT 0.695 23.695 7.645 24.015 ;
    END
  END s
  PIN body
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 11.785 0.525 ;
        RECT 0.185 0.525 0.525 25.685 ;
        RECT 11.445 0.525 11.785 25.685 ;
        RECT 0.185 25.685 11.785 26.025 ;
      LAYER met2 ;
        RECT 0.195 0.695 11.775 1.015 ;
        RECT 0.195 5.445 11.775 5.765 ;
        RECT 0.195 7.945 11.775 8.265 ;
        RECT 0.195 12.695 11.775 13.015 ;
        RECT 0.195 13.195 11.775 13.515 ;
        RECT 0.195 17.945 11.775 18.265 ;
        RECT 0.195 20.445 11.775 20.765 ;
        RECT 0.195 25.195 11.775 25.515 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 11.785 0.525 ;
      RECT 0.185 0.525 0.525 25.685 ;
      RECT 11.445 0.525 11.785 25.685 ;
      RECT 2.280 2.810 2.450 4.840 ;
      RECT 3.560 2.810 3.730 4.840 ;
      RECT 4.840 2.810 5.010 4.840 ;
      RECT 6.120 2.810 6.290 4.840 ;
      RECT 7.400 2.810 7.570 4.840 ;
      RECT 8.680 2.810 8.850 4.840 ;
      RECT 9.960 2.810 10.130 4.840 ;
      RECT 2.500 5.015 3.510 5.185 ;
      RECT 3.780 5.015 4.790 5.185 ;
      RECT 5.060 5.015 6.070 5.185 ;
      RECT 6.340 5.015 7.350 5.185 ;
      RECT 7.620 5.015 8.630 5.185 ;
      RECT 8.900 5.015 9.910 5.185 ;
      RECT 2.500 8.525 3.510 8.695 ;
      RECT 3.780 8.525 4.790 8.695 ;
      RECT 5.060 8.525 6.070 8.695 ;
      RECT 6.340 8.525 7.350 8.695 ;
      RECT 7.620 8.525 8.630 8.695 ;
      RECT 8.900 8.525 9.910 8.695 ;
      RECT 2.280 8.870 2.450 10.900 ;
      RECT 3.560 8.870 3.730 10.900 ;
      RECT 4.840 8.870 5.010 10.900 ;
      RECT 6.120 8.870 6.290 10.900 ;
      RECT 7.400 8.870 7.570 10.900 ;
      RECT 8.680 8.870 8.850 10.900 ;
      RECT 9.960 8.870 10.130 10.900 ;
      RECT 2.280 15.310 2.450 17.340 ;
      RECT 3.560 15.310 3.730 17.340 ;
      RECT 4.840 15.310 5.010 17.340 ;
      RECT 6.120 15.310 6.290 17.340 ;
      RECT 7.400 15.310 7.570 17.340 ;
      RECT 8.680 15.310 8.850 17.340 ;
      RECT 9.960 15.310 10.130 17.340 ;
      RECT 2.500 17.515 3.510 17.685 ;
      RECT 3.780 17.515 4.790 17.685 ;
      RECT 5.060 17.515 6.070 17.685 ;
      RECT 6.340 17.515 7.350 17.685 ;
      RECT 7.620 17.515 8.630 17.685 ;
      RECT 8.900 17.515 9.910 17.685 ;
      RECT 2.500 21.025 3.510 21.195 ;
      RECT 3.780 21.025 4.790 21.195 ;
      RECT 5.060 21.025 6.070 21.195 ;
      RECT 6.340 21.025 7.350 21.195 ;
      RECT 7.620 21.025 8.630 21.195 ;
      RECT 8.900 21.025 9.910 21.195 ;
      RECT 2.280 21.370 2.450 23.400 ;
      RECT 3.560 21.370 3.730 23.400 ;
      RECT 4.840 21.370 5.010 23.400 ;
      RECT 6.120 21.370 6.290 23.400 ;
      RECT 7.400 21.370 7.570 23.400 ;
      RECT 8.680 21.370 8.850 23.400 ;
      RECT 9.960 21.370 10.130 23.400 ;
      RECT 0.185 25.685 11.785 26.025 ;
    LAYER met1 ;
      RECT 2.235 0.695 2.495 4.690 ;
      RECT 9.915 0.695 10.175 4.690 ;
      RECT 6.075 1.195 6.335 4.690 ;
      RECT 10.545 1.195 10.805 25.015 ;
      RECT 1.605 1.695 1.865 24.515 ;
      RECT 3.515 1.695 3.775 4.690 ;
      RECT 8.635 1.695 8.895 4.690 ;
      RECT 0.725 2.195 0.985 24.015 ;
      RECT 4.795 2.195 5.055 4.690 ;
      RECT 7.355 2.195 7.615 4.690 ;
      RECT 2.710 4.955 3.300 5.245 ;
      RECT 3.990 4.955 4.580 5.245 ;
      RECT 5.270 4.955 5.860 5.245 ;
      RECT 6.550 4.955 7.140 5.245 ;
      RECT 7.830 4.955 8.420 5.245 ;
      RECT 9.110 4.955 9.700 5.245 ;
      RECT 2.875 5.245 3.135 5.765 ;
      RECT 4.155 5.245 4.415 6.265 ;
      RECT 5.435 5.245 5.695 6.765 ;
      RECT 6.715 5.245 6.975 6.765 ;
      RECT 7.995 5.245 8.255 6.265 ;
      RECT 9.275 5.245 9.535 5.765 ;
      RECT 1.165 5.945 1.425 20.265 ;
      RECT 10.985 6.445 11.245 19.765 ;
      RECT 4.155 6.945 4.415 8.465 ;
      RECT 7.995 6.945 8.255 8.465 ;
      RECT 5.435 7.445 5.695 8.465 ;
      RECT 6.715 7.445 6.975 8.465 ;
      RECT 2.875 7.945 3.135 8.465 ;
      RECT 9.275 7.945 9.535 8.465 ;
      RECT 2.710 8.465 3.300 8.755 ;
      RECT 3.990 8.465 4.580 8.755 ;
      RECT 5.270 8.465 5.860 8.755 ;
      RECT 6.550 8.465 7.140 8.755 ;
      RECT 7.830 8.465 8.420 8.755 ;
      RECT 9.110 8.465 9.700 8.755 ;
      RECT 2.235 9.020 2.495 13.015 ;
      RECT 3.515 9.020 3.775 12.515 ;
      RECT 4.795 9.020 5.055 11.515 ;
      RECT 6.075 9.020 6.335 12.015 ;
      RECT 7.355 9.020 7.615 11.515 ;
      RECT 8.635 9.020 8.895 12.515 ;
      RECT 9.915 9.020 10.175 13.015 ;
      RECT 2.235 13.195 2.495 17.190 ;
      RECT 9.915 13.195 10.175 17.190 ;
      RECT 6.075 13.695 6.335 17.190 ;
      RECT 3.515 14.195 3.775 17.190 ;
      RECT 8.635 14.195 8.895 17.190 ;
      RECT 4.795 14.695 5.055 17.190 ;
      RECT 7.355 14.695 7.615 17.190 ;
      RECT 2.710 17.455 3.300 17.745 ;
      RECT 3.990 17.455 4.580 17.745 ;
      RECT 5.270 17.455 5.860 17.745 ;
      RECT 6.550 17.455 7.140 17.745 ;
      RECT 7.830 17.455 8.420 17.745 ;
      RECT 9.110 17.455 9.700 17.745 ;
      RECT 2.875 17.745 3.135 18.265 ;
      RECT 4.155 17.745 4.415 18.765 ;
      RECT 5.435 17.745 5.695 19.265 ;
      RECT 6.715 17.745 6.975 19.265 ;
      RECT 7.995 17.745 8.255 18.765 ;
      RECT 9.275 17.745 9.535 18.265 ;
      RECT 4.155 19.445 4.415 20.965 ;
      RECT 7.995 19.445 8.255 20.965 ;
      RECT 5.435 19.945 5.695 20.965 ;
      RECT 6.715 19.945 6.975 20.965 ;
      RECT 2.875 20.445 3.135 20.965 ;
      RECT 9.275 20.445 9.535 20.965 ;
      RECT 2.710 20.965 3.300 21.255 ;
      RECT 3.990 20.965 4.580 21.255 ;
      RECT 5.270 20.965 5.860 21.255 ;
      RECT 6.550 20.965 7.140 21.255 ;
      RECT 7.830 20.965 8.420 21.255 ;
      RECT 9.110 20.965 9.700 21.255 ;
      RECT 2.235 21.520 2.495 25.515 ;
      RECT 3.515 21.520 3.775 25.015 ;
      RECT 4.795 21.520 5.055 24.015 ;
      RECT 6.075 21.520 6.335 24.515 ;
      RECT 7.355 21.520 7.615 24.015 ;
      RECT 8.635 21.520 8.895 25.015 ;
      RECT 9.915 21.520 10.175 25.515 ;
  END
END diffpair_nfet_w2_l1_f8

END LIBRARY
