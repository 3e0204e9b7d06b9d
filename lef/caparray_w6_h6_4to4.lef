VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO caparray_w6_h6_4to4
  CLASS BLOCK ;
  FOREIGN caparray_w6_h6_4to4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 58.025 BY 46.120 ;
  PIN top1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.410 43.685 38.070 44.065 ;
    END
  END top1
  PIN bot1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.720 1.955 2.090 13.855 ;
        RECT 55.940 1.955 56.310 24.125 ;
    END
  END bot1
  PIN top2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 12.040 44.365 37.440 44.745 ;
    END
  END top2
  PIN bot2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.210 1.325 1.580 24.125 ;
        RECT 56.450 1.325 56.820 13.855 ;
    END
  END bot2
  PIN dummy
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.700 0.695 1.070 45.420 ;
        RECT 56.960 0.695 57.330 35.025 ;
      LAYER met3 ;
        RECT 0.695 45.045 47.250 45.425 ;
    END
  END dummy
  PIN sub
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 57.840 0.525 ;
        RECT 0.185 0.525 0.525 45.595 ;
        RECT 57.500 0.525 57.840 45.935 ;
        RECT 0.185 45.595 57.500 45.935 ;
    END
  END sub
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 57.840 0.525 ;
      RECT 0.185 0.525 0.525 45.595 ;
      RECT 57.500 0.525 57.840 45.935 ;
      RECT 0.185 45.595 57.500 45.935 ;
    LAYER met3 ;
      RECT 0.720 0.715 57.310 1.045 ;
      RECT 1.230 1.345 56.800 1.675 ;
      RECT 1.740 1.975 56.290 2.305 ;
      RECT 0.720 2.605 24.575 2.935 ;
      RECT 24.575 2.605 24.905 5.395 ;
      RECT 33.125 2.605 33.455 5.395 ;
      RECT 33.455 2.605 57.310 2.935 ;
      RECT 0.720 3.235 16.025 3.565 ;
      RECT 16.025 3.235 16.355 5.395 ;
      RECT 41.675 3.235 42.005 5.395 ;
      RECT 42.005 3.235 57.310 3.565 ;
      RECT 0.720 3.865 7.805 4.195 ;
      RECT 50.225 3.865 50.555 5.395 ;
      RECT 50.555 3.865 57.310 4.195 ;
      RECT 7.475 4.195 7.805 5.395 ;
      RECT 4.500 5.395 10.780 11.675 ;
      RECT 13.050 5.395 19.330 11.675 ;
      RECT 21.600 5.395 27.880 11.675 ;
      RECT 30.150 5.395 36.430 11.675 ;
      RECT 38.700 5.395 44.980 11.675 ;
      RECT 47.250 5.395 53.530 11.675 ;
      RECT 1.740 12.875 24.575 13.205 ;
      RECT 24.575 12.875 24.905 15.665 ;
      RECT 33.125 12.875 33.455 15.665 ;
      RECT 33.455 12.875 56.800 13.205 ;
      RECT 1.740 13.505 16.025 13.835 ;
      RECT 16.025 13.505 16.355 15.665 ;
      RECT 41.675 13.505 42.005 15.665 ;
      RECT 42.005 13.505 56.800 13.835 ;
      RECT 0.720 14.135 7.805 14.465 ;
      RECT 50.225 14.135 50.555 15.665 ;
      RECT 50.555 14.135 57.310 14.465 ;
      RECT 7.475 14.465 7.805 15.665 ;
      RECT 4.500 15.665 10.780 21.945 ;
      RECT 13.050 15.665 19.330 21.945 ;
      RECT 21.600 15.665 27.880 21.945 ;
      RECT 30.150 15.665 36.430 21.945 ;
      RECT 38.700 15.665 44.980 21.945 ;
      RECT 47.250 15.665 53.530 21.945 ;
      RECT 1.230 23.145 24.575 23.475 ;
      RECT 24.575 23.145 24.905 25.935 ;
      RECT 33.125 23.145 33.455 25.935 ;
      RECT 33.455 23.145 56.290 23.475 ;
      RECT 1.230 23.775 16.025 24.105 ;
      RECT 16.025 23.775 16.355 25.935 ;
      RECT 41.675 23.775 42.005 25.935 ;
      RECT 42.005 23.775 56.290 24.105 ;
      RECT 0.720 24.405 7.805 24.735 ;
      RECT 50.225 24.405 50.555 25.935 ;
      RECT 50.555 24.405 57.310 24.735 ;
      RECT 7.475 24.735 7.805 25.935 ;
      RECT 4.500 25.935 10.780 32.215 ;
      RECT 13.050 25.935 19.330 32.215 ;
      RECT 21.600 25.935 27.880 32.215 ;
      RECT 30.150 25.935 36.430 32.215 ;
      RECT 38.700 25.935 44.980 32.215 ;
      RECT 47.250 25.935 53.530 32.215 ;
      RECT 0.720 33.415 24.575 33.745 ;
      RECT 24.575 33.415 24.905 36.205 ;
      RECT 33.125 33.415 33.455 36.205 ;
      RECT 33.455 33.415 57.310 33.745 ;
      RECT 0.720 34.045 16.025 34.375 ;
      RECT 16.025 34.045 16.355 36.205 ;
      RECT 41.675 34.045 42.005 36.205 ;
      RECT 42.005 34.045 57.310 34.375 ;
      RECT 0.720 34.675 7.805 35.005 ;
      RECT 50.225 34.675 50.555 36.205 ;
      RECT 50.555 34.675 57.310 35.005 ;
      RECT 7.475 35.005 7.805 36.205 ;
      RECT 4.500 36.205 10.780 42.485 ;
      RECT 13.050 36.205 19.330 42.485 ;
      RECT 21.600 36.205 27.880 42.485 ;
      RECT 30.150 36.205 36.430 42.485 ;
      RECT 38.700 36.205 44.980 42.485 ;
      RECT 47.250 36.205 53.530 42.485 ;
    LAYER met4 ;
      RECT 4.875 5.770 10.405 11.300 ;
      RECT 13.425 5.770 18.955 11.300 ;
      RECT 21.975 5.770 27.505 11.300 ;
      RECT 30.525 5.770 36.055 11.300 ;
      RECT 39.075 5.770 44.605 11.300 ;
      RECT 47.625 5.770 53.155 11.300 ;
      RECT 2.255 8.370 4.875 8.700 ;
      RECT 10.805 8.370 13.425 8.700 ;
      RECT 19.355 8.370 21.975 8.700 ;
      RECT 27.905 8.370 30.525 8.700 ;
      RECT 36.455 8.370 39.075 8.700 ;
      RECT 45.005 8.370 47.625 8.700 ;
      RECT 2.255 8.700 2.585 45.400 ;
      RECT 10.805 8.700 11.135 45.400 ;
      RECT 19.355 8.700 19.685 45.400 ;
      RECT 27.905 8.700 28.235 45.400 ;
      RECT 36.455 8.700 36.785 45.400 ;
      RECT 45.005 8.700 45.335 45.400 ;
      RECT 4.875 16.040 10.405 21.570 ;
      RECT 13.425 16.040 18.955 21.570 ;
      RECT 21.975 16.040 27.505 21.570 ;
      RECT 30.525 16.040 36.055 21.570 ;
      RECT 39.075 16.040 44.605 21.570 ;
      RECT 47.625 16.040 53.155 21.570 ;
      RECT 2.885 18.640 4.875 18.970 ;
      RECT 11.435 18.640 13.425 18.970 ;
      RECT 19.985 18.640 21.975 18.970 ;
      RECT 28.535 18.640 30.525 18.970 ;
      RECT 37.085 18.640 39.075 18.970 ;
      RECT 45.635 18.640 47.625 18.970 ;
      RECT 2.885 18.970 3.215 45.400 ;
      RECT 11.435 18.970 11.765 44.040 ;
      RECT 19.985 18.970 20.315 44.040 ;
      RECT 28.535 18.970 28.865 44.720 ;
      RECT 37.085 18.970 37.415 44.720 ;
      RECT 45.635 18.970 45.965 45.400 ;
      RECT 4.875 26.310 10.405 31.840 ;
      RECT 13.425 26.310 18.955 31.840 ;
      RECT 21.975 26.310 27.505 31.840 ;
      RECT 30.525 26.310 36.055 31.840 ;
      RECT 39.075 26.310 44.605 31.840 ;
      RECT 47.625 26.310 53.155 31.840 ;
      RECT 3.515 28.910 4.875 29.240 ;
      RECT 12.065 28.910 13.425 29.240 ;
      RECT 20.615 28.910 21.975 29.240 ;
      RECT 29.165 28.910 30.525 29.240 ;
      RECT 37.715 28.910 39.075 29.240 ;
      RECT 46.265 28.910 47.625 29.240 ;
      RECT 3.515 29.240 3.845 45.400 ;
      RECT 12.065 29.240 12.395 44.720 ;
      RECT 20.615 29.240 20.945 44.720 ;
      RECT 29.165 29.240 29.495 44.040 ;
      RECT 37.715 29.240 38.045 44.040 ;
      RECT 46.265 29.240 46.595 45.400 ;
      RECT 4.875 36.580 10.405 42.110 ;
      RECT 13.425 36.580 18.955 42.110 ;
      RECT 21.975 36.580 27.505 42.110 ;
      RECT 30.525 36.580 36.055 42.110 ;
      RECT 39.075 36.580 44.605 42.110 ;
      RECT 47.625 36.580 53.155 42.110 ;
      RECT 4.145 39.180 4.875 39.510 ;
      RECT 12.695 39.180 13.425 39.510 ;
      RECT 21.245 39.180 21.975 39.510 ;
      RECT 29.795 39.180 30.525 39.510 ;
      RECT 38.345 39.180 39.075 39.510 ;
      RECT 46.895 39.180 47.625 39.510 ;
      RECT 4.145 39.510 4.475 45.400 ;
      RECT 12.695 39.510 13.025 45.400 ;
      RECT 21.245 39.510 21.575 45.400 ;
      RECT 29.795 39.510 30.125 45.400 ;
      RECT 38.345 39.510 38.675 45.400 ;
      RECT 46.895 39.510 47.225 45.400 ;
  END
END caparray_w6_h6_4to4

END LIBRARY
