VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pfet_w0p5_l2_4to7to7_u2
  CLASS BLOCK ;
  FOREIGN mirror_pfet_w0p5_l2_4to7to7_u2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 93.935 BY 6.295 ;
  PIN dref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.840 1.840 72.470 2.160 ;
        RECT 0.840 5.135 89.570 5.455 ;
    END
  END dref
  PIN dout1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.750 2.340 90.710 2.660 ;
    END
  END dout1
  PIN dout2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.310 1.340 86.150 1.660 ;
    END
  END dout2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.030 2.840 88.430 3.160 ;
    END
  END s
  PIN body
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 93.605 0.670 ;
        RECT 0.330 0.670 0.670 5.625 ;
        RECT 93.265 0.670 93.605 5.965 ;
        RECT 0.330 5.625 93.265 5.965 ;
      LAYER met2 ;
        RECT 0.340 0.840 93.595 1.160 ;
        RECT 0.340 4.635 93.595 4.955 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 93.605 0.670 ;
      RECT 0.330 0.670 0.670 5.625 ;
      RECT 93.265 0.670 93.605 5.965 ;
      RECT 1.545 3.555 1.715 3.885 ;
      RECT 3.825 3.555 3.995 3.885 ;
      RECT 6.105 3.555 6.275 3.885 ;
      RECT 8.385 3.555 8.555 3.885 ;
      RECT 10.665 3.555 10.835 3.885 ;
      RECT 12.945 3.555 13.115 3.885 ;
      RECT 15.225 3.555 15.395 3.885 ;
      RECT 17.505 3.555 17.675 3.885 ;
      RECT 19.785 3.555 19.955 3.885 ;
      RECT 22.065 3.555 22.235 3.885 ;
      RECT 24.345 3.555 24.515 3.885 ;
      RECT 26.625 3.555 26.795 3.885 ;
      RECT 28.905 3.555 29.075 3.885 ;
      RECT 31.185 3.555 31.355 3.885 ;
      RECT 33.465 3.555 33.635 3.885 ;
      RECT 35.745 3.555 35.915 3.885 ;
      RECT 38.025 3.555 38.195 3.885 ;
      RECT 40.305 3.555 40.475 3.885 ;
      RECT 42.585 3.555 42.755 3.885 ;
      RECT 44.865 3.555 45.035 3.885 ;
      RECT 47.145 3.555 47.315 3.885 ;
      RECT 49.425 3.555 49.595 3.885 ;
      RECT 51.705 3.555 51.875 3.885 ;
      RECT 53.985 3.555 54.155 3.885 ;
      RECT 56.265 3.555 56.435 3.885 ;
      RECT 58.545 3.555 58.715 3.885 ;
      RECT 60.825 3.555 60.995 3.885 ;
      RECT 63.105 3.555 63.275 3.885 ;
      RECT 65.385 3.555 65.555 3.885 ;
      RECT 67.665 3.555 67.835 3.885 ;
      RECT 69.945 3.555 70.115 3.885 ;
      RECT 72.225 3.555 72.395 3.885 ;
      RECT 74.505 3.555 74.675 3.885 ;
      RECT 76.785 3.555 76.955 3.885 ;
      RECT 79.065 3.555 79.235 3.885 ;
      RECT 81.345 3.555 81.515 3.885 ;
      RECT 83.625 3.555 83.795 3.885 ;
      RECT 85.905 3.555 86.075 3.885 ;
      RECT 88.185 3.555 88.355 3.885 ;
      RECT 90.465 3.555 90.635 3.885 ;
      RECT 92.745 3.555 92.915 3.885 ;
      RECT 1.755 4.205 3.785 4.375 ;
      RECT 4.035 4.205 6.065 4.375 ;
      RECT 6.315 4.205 8.345 4.375 ;
      RECT 8.595 4.205 10.625 4.375 ;
      RECT 10.875 4.205 12.905 4.375 ;
      RECT 13.155 4.205 15.185 4.375 ;
      RECT 15.435 4.205 17.465 4.375 ;
      RECT 17.715 4.205 19.745 4.375 ;
      RECT 19.995 4.205 22.025 4.375 ;
      RECT 22.275 4.205 24.305 4.375 ;
      RECT 24.555 4.205 26.585 4.375 ;
      RECT 26.835 4.205 28.865 4.375 ;
      RECT 29.115 4.205 31.145 4.375 ;
      RECT 31.395 4.205 33.425 4.375 ;
      RECT 33.675 4.205 35.705 4.375 ;
      RECT 35.955 4.205 37.985 4.375 ;
      RECT 38.235 4.205 40.265 4.375 ;
      RECT 40.515 4.205 42.545 4.375 ;
      RECT 42.795 4.205 44.825 4.375 ;
      RECT 45.075 4.205 47.105 4.375 ;
      RECT 47.355 4.205 49.385 4.375 ;
      RECT 49.635 4.205 51.665 4.375 ;
      RECT 51.915 4.205 53.945 4.375 ;
      RECT 54.195 4.205 56.225 4.375 ;
      RECT 56.475 4.205 58.505 4.375 ;
      RECT 58.755 4.205 60.785 4.375 ;
      RECT 61.035 4.205 63.065 4.375 ;
      RECT 63.315 4.205 65.345 4.375 ;
      RECT 65.595 4.205 67.625 4.375 ;
      RECT 67.875 4.205 69.905 4.375 ;
      RECT 70.155 4.205 72.185 4.375 ;
      RECT 72.435 4.205 74.465 4.375 ;
      RECT 74.715 4.205 76.745 4.375 ;
      RECT 76.995 4.205 79.025 4.375 ;
      RECT 79.275 4.205 81.305 4.375 ;
      RECT 81.555 4.205 83.585 4.375 ;
      RECT 83.835 4.205 85.865 4.375 ;
      RECT 86.115 4.205 88.145 4.375 ;
      RECT 88.395 4.205 90.425 4.375 ;
      RECT 90.675 4.205 92.705 4.375 ;
      RECT 0.330 5.625 93.265 5.965 ;
    LAYER met1 ;
      RECT 1.500 0.840 1.760 3.865 ;
      RECT 92.700 0.840 92.960 3.865 ;
      RECT 8.340 1.340 8.600 3.865 ;
      RECT 12.900 1.340 13.160 3.865 ;
      RECT 26.580 1.340 26.840 3.865 ;
      RECT 40.260 1.340 40.520 3.865 ;
      RECT 53.940 1.340 54.200 3.865 ;
      RECT 67.620 1.340 67.880 3.865 ;
      RECT 81.300 1.340 81.560 3.865 ;
      RECT 85.860 1.340 86.120 3.865 ;
      RECT 0.870 1.840 1.130 5.455 ;
      RECT 22.020 1.840 22.280 3.865 ;
      RECT 35.700 1.840 35.960 3.865 ;
      RECT 58.500 1.840 58.760 3.865 ;
      RECT 72.180 1.840 72.440 3.865 ;
      RECT 3.780 2.340 4.040 3.865 ;
      RECT 17.460 2.340 17.720 3.865 ;
      RECT 31.140 2.340 31.400 3.865 ;
      RECT 44.820 2.340 45.080 3.865 ;
      RECT 49.380 2.340 49.640 3.865 ;
      RECT 63.060 2.340 63.320 3.865 ;
      RECT 76.740 2.340 77.000 3.865 ;
      RECT 90.420 2.340 90.680 3.865 ;
      RECT 6.060 2.840 6.320 3.865 ;
      RECT 10.620 2.840 10.880 3.865 ;
      RECT 15.180 2.840 15.440 3.865 ;
      RECT 19.740 2.840 20.000 3.865 ;
      RECT 24.300 2.840 24.560 3.865 ;
      RECT 28.860 2.840 29.120 3.865 ;
      RECT 33.420 2.840 33.680 3.865 ;
      RECT 37.980 2.840 38.240 3.865 ;
      RECT 42.540 2.840 42.800 3.865 ;
      RECT 47.100 2.840 47.360 3.865 ;
      RECT 51.660 2.840 51.920 3.865 ;
      RECT 56.220 2.840 56.480 3.865 ;
      RECT 60.780 2.840 61.040 3.865 ;
      RECT 65.340 2.840 65.600 3.865 ;
      RECT 69.900 2.840 70.160 3.865 ;
      RECT 74.460 2.840 74.720 3.865 ;
      RECT 79.020 2.840 79.280 3.865 ;
      RECT 83.580 2.840 83.840 3.865 ;
      RECT 88.140 2.840 88.400 3.865 ;
      RECT 1.935 4.145 3.605 4.435 ;
      RECT 4.215 4.145 5.885 4.435 ;
      RECT 6.495 4.145 8.165 4.435 ;
      RECT 8.775 4.145 10.445 4.435 ;
      RECT 11.055 4.145 12.725 4.435 ;
      RECT 13.335 4.145 15.005 4.435 ;
      RECT 15.615 4.145 17.285 4.435 ;
      RECT 17.895 4.145 19.565 4.435 ;
      RECT 20.175 4.145 21.845 4.435 ;
      RECT 22.455 4.145 24.125 4.435 ;
      RECT 24.735 4.145 26.405 4.435 ;
      RECT 27.015 4.145 28.685 4.435 ;
      RECT 29.295 4.145 30.965 4.435 ;
      RECT 31.575 4.145 33.245 4.435 ;
      RECT 33.855 4.145 35.525 4.435 ;
      RECT 36.135 4.145 37.805 4.435 ;
      RECT 38.415 4.145 40.085 4.435 ;
      RECT 40.695 4.145 42.365 4.435 ;
      RECT 42.975 4.145 44.645 4.435 ;
      RECT 45.255 4.145 46.925 4.435 ;
      RECT 47.535 4.145 49.205 4.435 ;
      RECT 49.815 4.145 51.485 4.435 ;
      RECT 52.095 4.145 53.765 4.435 ;
      RECT 54.375 4.145 56.045 4.435 ;
      RECT 56.655 4.145 58.325 4.435 ;
      RECT 58.935 4.145 60.605 4.435 ;
      RECT 61.215 4.145 62.885 4.435 ;
      RECT 63.495 4.145 65.165 4.435 ;
      RECT 65.775 4.145 67.445 4.435 ;
      RECT 68.055 4.145 69.725 4.435 ;
      RECT 70.335 4.145 72.005 4.435 ;
      RECT 72.615 4.145 74.285 4.435 ;
      RECT 74.895 4.145 76.565 4.435 ;
      RECT 77.175 4.145 78.845 4.435 ;
      RECT 79.455 4.145 81.125 4.435 ;
      RECT 81.735 4.145 83.405 4.435 ;
      RECT 84.015 4.145 85.685 4.435 ;
      RECT 86.295 4.145 87.965 4.435 ;
      RECT 88.575 4.145 90.245 4.435 ;
      RECT 90.855 4.145 92.525 4.435 ;
      RECT 2.640 4.435 2.900 4.955 ;
      RECT 4.920 4.435 5.180 5.455 ;
      RECT 7.200 4.435 7.460 4.955 ;
      RECT 9.480 4.435 9.740 5.455 ;
      RECT 11.760 4.435 12.020 5.455 ;
      RECT 14.040 4.435 14.300 5.455 ;
      RECT 16.320 4.435 16.580 5.455 ;
      RECT 18.600 4.435 18.860 5.455 ;
      RECT 20.880 4.435 21.140 5.455 ;
      RECT 23.160 4.435 23.420 5.455 ;
      RECT 25.440 4.435 25.700 5.455 ;
      RECT 27.720 4.435 27.980 5.455 ;
      RECT 30.000 4.435 30.260 5.455 ;
      RECT 32.280 4.435 32.540 5.455 ;
      RECT 34.560 4.435 34.820 5.455 ;
      RECT 36.840 4.435 37.100 5.455 ;
      RECT 39.120 4.435 39.380 5.455 ;
      RECT 41.400 4.435 41.660 5.455 ;
      RECT 43.680 4.435 43.940 5.455 ;
      RECT 45.960 4.435 46.220 5.455 ;
      RECT 48.240 4.435 48.500 5.455 ;
      RECT 50.520 4.435 50.780 5.455 ;
      RECT 52.800 4.435 53.060 5.455 ;
      RECT 55.080 4.435 55.340 5.455 ;
      RECT 57.360 4.435 57.620 5.455 ;
      RECT 59.640 4.435 59.900 5.455 ;
      RECT 61.920 4.435 62.180 5.455 ;
      RECT 64.200 4.435 64.460 5.455 ;
      RECT 66.480 4.435 66.740 5.455 ;
      RECT 68.760 4.435 69.020 5.455 ;
      RECT 71.040 4.435 71.300 5.455 ;
      RECT 73.320 4.435 73.580 5.455 ;
      RECT 75.600 4.435 75.860 5.455 ;
      RECT 77.880 4.435 78.140 5.455 ;
      RECT 80.160 4.435 80.420 5.455 ;
      RECT 82.440 4.435 82.700 5.455 ;
      RECT 84.720 4.435 84.980 5.455 ;
      RECT 87.000 4.435 87.260 4.955 ;
      RECT 89.280 4.435 89.540 5.455 ;
      RECT 91.560 4.435 91.820 4.955 ;
  END
END mirror_pfet_w0p5_l2_4to7to7_u2

END LIBRARY
