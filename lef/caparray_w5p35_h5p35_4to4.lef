VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO caparray_w5p35_h5p35_4to4
  CLASS BLOCK ;
  FOREIGN caparray_w5p35_h5p35_4to4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 55.875 BY 43.520 ;
  PIN top1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.135 41.085 36.595 41.465 ;
    END
  END top1
  PIN bot1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.720 1.955 2.090 13.205 ;
        RECT 53.790 1.955 54.160 22.825 ;
    END
  END bot1
  PIN top2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.765 41.765 35.965 42.145 ;
    END
  END top2
  PIN bot2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.210 1.325 1.580 22.825 ;
        RECT 54.300 1.325 54.670 13.205 ;
    END
  END bot2
  PIN dummy
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.700 0.695 1.070 42.820 ;
        RECT 54.810 0.695 55.180 33.075 ;
      LAYER met3 ;
        RECT 0.695 42.445 45.375 42.825 ;
    END
  END dummy
  PIN sub
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 55.690 0.525 ;
        RECT 0.185 0.525 0.525 42.995 ;
        RECT 55.350 0.525 55.690 43.335 ;
        RECT 0.185 42.995 55.350 43.335 ;
    END
  END sub
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 55.690 0.525 ;
      RECT 0.185 0.525 0.525 42.995 ;
      RECT 55.350 0.525 55.690 43.335 ;
      RECT 0.185 42.995 55.350 43.335 ;
    LAYER met3 ;
      RECT 0.720 0.715 55.160 1.045 ;
      RECT 1.230 1.345 54.650 1.675 ;
      RECT 1.740 1.975 54.140 2.305 ;
      RECT 0.720 2.605 23.700 2.935 ;
      RECT 23.700 2.605 24.030 5.395 ;
      RECT 31.850 2.605 32.180 5.395 ;
      RECT 32.180 2.605 55.160 2.935 ;
      RECT 0.720 3.235 15.550 3.565 ;
      RECT 15.550 3.235 15.880 5.395 ;
      RECT 40.000 3.235 40.330 5.395 ;
      RECT 40.330 3.235 55.160 3.565 ;
      RECT 0.720 3.865 7.730 4.195 ;
      RECT 48.150 3.865 48.480 5.395 ;
      RECT 48.480 3.865 55.160 4.195 ;
      RECT 7.400 4.195 7.730 5.395 ;
      RECT 4.750 5.395 10.380 11.025 ;
      RECT 12.900 5.395 18.530 11.025 ;
      RECT 21.050 5.395 26.680 11.025 ;
      RECT 29.200 5.395 34.830 11.025 ;
      RECT 37.350 5.395 42.980 11.025 ;
      RECT 45.500 5.395 51.130 11.025 ;
      RECT 1.740 12.225 23.700 12.555 ;
      RECT 23.700 12.225 24.030 15.015 ;
      RECT 31.850 12.225 32.180 15.015 ;
      RECT 32.180 12.225 54.650 12.555 ;
      RECT 1.740 12.855 15.550 13.185 ;
      RECT 15.550 12.855 15.880 15.015 ;
      RECT 40.000 12.855 40.330 15.015 ;
      RECT 40.330 12.855 54.650 13.185 ;
      RECT 0.720 13.485 7.730 13.815 ;
      RECT 48.150 13.485 48.480 15.015 ;
      RECT 48.480 13.485 55.160 13.815 ;
      RECT 7.400 13.815 7.730 15.015 ;
      RECT 4.750 15.015 10.380 20.645 ;
      RECT 12.900 15.015 18.530 20.645 ;
      RECT 21.050 15.015 26.680 20.645 ;
      RECT 29.200 15.015 34.830 20.645 ;
      RECT 37.350 15.015 42.980 20.645 ;
      RECT 45.500 15.015 51.130 20.645 ;
      RECT 1.230 21.845 23.700 22.175 ;
      RECT 23.700 21.845 24.030 24.635 ;
      RECT 31.850 21.845 32.180 24.635 ;
      RECT 32.180 21.845 54.140 22.175 ;
      RECT 1.230 22.475 15.550 22.805 ;
      RECT 15.550 22.475 15.880 24.635 ;
      RECT 40.000 22.475 40.330 24.635 ;
      RECT 40.330 22.475 54.140 22.805 ;
      RECT 0.720 23.105 7.730 23.435 ;
      RECT 48.150 23.105 48.480 24.635 ;
      RECT 48.480 23.105 55.160 23.435 ;
      RECT 7.400 23.435 7.730 24.635 ;
      RECT 4.750 24.635 10.380 30.265 ;
      RECT 12.900 24.635 18.530 30.265 ;
      RECT 21.050 24.635 26.680 30.265 ;
      RECT 29.200 24.635 34.830 30.265 ;
      RECT 37.350 24.635 42.980 30.265 ;
      RECT 45.500 24.635 51.130 30.265 ;
      RECT 0.720 31.465 23.700 31.795 ;
      RECT 23.700 31.465 24.030 34.255 ;
      RECT 31.850 31.465 32.180 34.255 ;
      RECT 32.180 31.465 55.160 31.795 ;
      RECT 0.720 32.095 15.550 32.425 ;
      RECT 15.550 32.095 15.880 34.255 ;
      RECT 40.000 32.095 40.330 34.255 ;
      RECT 40.330 32.095 55.160 32.425 ;
      RECT 0.720 32.725 7.730 33.055 ;
      RECT 48.150 32.725 48.480 34.255 ;
      RECT 48.480 32.725 55.160 33.055 ;
      RECT 7.400 33.055 7.730 34.255 ;
      RECT 4.750 34.255 10.380 39.885 ;
      RECT 12.900 34.255 18.530 39.885 ;
      RECT 21.050 34.255 26.680 39.885 ;
      RECT 29.200 34.255 34.830 39.885 ;
      RECT 37.350 34.255 42.980 39.885 ;
      RECT 45.500 34.255 51.130 39.885 ;
    LAYER met4 ;
      RECT 5.000 5.645 10.130 10.775 ;
      RECT 13.150 5.645 18.280 10.775 ;
      RECT 21.300 5.645 26.430 10.775 ;
      RECT 29.450 5.645 34.580 10.775 ;
      RECT 37.600 5.645 42.730 10.775 ;
      RECT 45.750 5.645 50.880 10.775 ;
      RECT 2.380 8.045 5.000 8.375 ;
      RECT 10.530 8.045 13.150 8.375 ;
      RECT 18.680 8.045 21.300 8.375 ;
      RECT 26.830 8.045 29.450 8.375 ;
      RECT 34.980 8.045 37.600 8.375 ;
      RECT 43.130 8.045 45.750 8.375 ;
      RECT 2.380 8.375 2.710 42.800 ;
      RECT 10.530 8.375 10.860 42.800 ;
      RECT 18.680 8.375 19.010 42.800 ;
      RECT 26.830 8.375 27.160 42.800 ;
      RECT 34.980 8.375 35.310 42.800 ;
      RECT 43.130 8.375 43.460 42.800 ;
      RECT 5.000 15.265 10.130 20.395 ;
      RECT 13.150 15.265 18.280 20.395 ;
      RECT 21.300 15.265 26.430 20.395 ;
      RECT 29.450 15.265 34.580 20.395 ;
      RECT 37.600 15.265 42.730 20.395 ;
      RECT 45.750 15.265 50.880 20.395 ;
      RECT 3.010 17.665 5.000 17.995 ;
      RECT 11.160 17.665 13.150 17.995 ;
      RECT 19.310 17.665 21.300 17.995 ;
      RECT 27.460 17.665 29.450 17.995 ;
      RECT 35.610 17.665 37.600 17.995 ;
      RECT 43.760 17.665 45.750 17.995 ;
      RECT 3.010 17.995 3.340 42.800 ;
      RECT 11.160 17.995 11.490 41.440 ;
      RECT 19.310 17.995 19.640 41.440 ;
      RECT 27.460 17.995 27.790 42.120 ;
      RECT 35.610 17.995 35.940 42.120 ;
      RECT 43.760 17.995 44.090 42.800 ;
      RECT 5.000 24.885 10.130 30.015 ;
      RECT 13.150 24.885 18.280 30.015 ;
      RECT 21.300 24.885 26.430 30.015 ;
      RECT 29.450 24.885 34.580 30.015 ;
      RECT 37.600 24.885 42.730 30.015 ;
      RECT 45.750 24.885 50.880 30.015 ;
      RECT 3.640 27.285 5.000 27.615 ;
      RECT 11.790 27.285 13.150 27.615 ;
      RECT 19.940 27.285 21.300 27.615 ;
      RECT 28.090 27.285 29.450 27.615 ;
      RECT 36.240 27.285 37.600 27.615 ;
      RECT 44.390 27.285 45.750 27.615 ;
      RECT 3.640 27.615 3.970 42.800 ;
      RECT 11.790 27.615 12.120 42.120 ;
      RECT 19.940 27.615 20.270 42.120 ;
      RECT 28.090 27.615 28.420 41.440 ;
      RECT 36.240 27.615 36.570 41.440 ;
      RECT 44.390 27.615 44.720 42.800 ;
      RECT 5.000 34.505 10.130 39.635 ;
      RECT 13.150 34.505 18.280 39.635 ;
      RECT 21.300 34.505 26.430 39.635 ;
      RECT 29.450 34.505 34.580 39.635 ;
      RECT 37.600 34.505 42.730 39.635 ;
      RECT 45.750 34.505 50.880 39.635 ;
      RECT 4.270 36.905 5.000 37.235 ;
      RECT 12.420 36.905 13.150 37.235 ;
      RECT 20.570 36.905 21.300 37.235 ;
      RECT 28.720 36.905 29.450 37.235 ;
      RECT 36.870 36.905 37.600 37.235 ;
      RECT 45.020 36.905 45.750 37.235 ;
      RECT 4.270 37.235 4.600 42.800 ;
      RECT 12.420 37.235 12.750 42.800 ;
      RECT 20.570 37.235 20.900 42.800 ;
      RECT 28.720 37.235 29.050 42.800 ;
      RECT 36.870 37.235 37.200 42.800 ;
      RECT 45.020 37.235 45.350 42.800 ;
  END
END caparray_w5p35_h5p35_4to4

END LIBRARY
