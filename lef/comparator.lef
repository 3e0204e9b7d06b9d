VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO comparator
  CLASS BLOCK ;
  FOREIGN comparator 0 0 ;
  ORIGIN 0 0 ;
  SIZE 93.935 BY 233.050 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 81.815 232.050 82.115 233.050 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 11.815 232.050 12.115 233.050 ;
    END
  END vss
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 15.315 0.000 15.615 1.000 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 78.315 0.000 78.615 1.000 ;
    END
  END inn
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 88.050 1.000 88.350 ;
    END
  END ibias
  PIN az
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 146.150 1.000 146.450 ;
    END
  END az
  PIN clk
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 92.935 169.950 93.935 170.250 ;
    END
  END clk
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.315 232.050 22.615 233.050 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.815 232.050 26.115 233.050 ;
    END
  END outn
  OBS
    LAYER li1 ;
      RECT 19.215 0.185 74.720 0.525 ;
      RECT 19.215 0.525 19.555 42.995 ;
      RECT 74.380 0.525 74.720 43.335 ;
      RECT 19.215 42.995 74.380 43.335 ;
      RECT 41.165 51.205 52.765 51.545 ;
      RECT 41.165 51.545 41.505 76.705 ;
      RECT 52.425 51.545 52.765 76.705 ;
      RECT 43.260 53.830 43.430 55.860 ;
      RECT 44.540 53.830 44.710 55.860 ;
      RECT 45.820 53.830 45.990 55.860 ;
      RECT 47.100 53.830 47.270 55.860 ;
      RECT 48.380 53.830 48.550 55.860 ;
      RECT 49.660 53.830 49.830 55.860 ;
      RECT 50.940 53.830 51.110 55.860 ;
      RECT 43.480 56.035 44.490 56.205 ;
      RECT 44.760 56.035 45.770 56.205 ;
      RECT 46.040 56.035 47.050 56.205 ;
      RECT 47.320 56.035 48.330 56.205 ;
      RECT 48.600 56.035 49.610 56.205 ;
      RECT 49.880 56.035 50.890 56.205 ;
      RECT 43.480 59.545 44.490 59.715 ;
      RECT 44.760 59.545 45.770 59.715 ;
      RECT 46.040 59.545 47.050 59.715 ;
      RECT 47.320 59.545 48.330 59.715 ;
      RECT 48.600 59.545 49.610 59.715 ;
      RECT 49.880 59.545 50.890 59.715 ;
      RECT 43.260 59.890 43.430 61.920 ;
      RECT 44.540 59.890 44.710 61.920 ;
      RECT 45.820 59.890 45.990 61.920 ;
      RECT 47.100 59.890 47.270 61.920 ;
      RECT 48.380 59.890 48.550 61.920 ;
      RECT 49.660 59.890 49.830 61.920 ;
      RECT 50.940 59.890 51.110 61.920 ;
      RECT 28.100 61.805 33.150 62.145 ;
      RECT 60.780 61.805 65.830 62.145 ;
      RECT 28.100 62.145 28.440 66.100 ;
      RECT 32.810 62.145 33.150 66.440 ;
      RECT 60.780 62.145 61.120 66.100 ;
      RECT 65.490 62.145 65.830 66.440 ;
      RECT 30.150 63.440 30.320 64.450 ;
      RECT 30.930 63.440 31.100 64.450 ;
      RECT 62.830 63.440 63.000 64.450 ;
      RECT 63.610 63.440 63.780 64.450 ;
      RECT 28.790 64.030 28.960 64.360 ;
      RECT 29.570 64.030 29.740 64.360 ;
      RECT 31.510 64.030 31.680 64.360 ;
      RECT 32.290 64.030 32.460 64.360 ;
      RECT 61.470 64.030 61.640 64.360 ;
      RECT 62.250 64.030 62.420 64.360 ;
      RECT 64.190 64.030 64.360 64.360 ;
      RECT 64.970 64.030 65.140 64.360 ;
      RECT 29.100 64.680 29.430 64.850 ;
      RECT 30.460 64.680 30.790 64.850 ;
      RECT 31.820 64.680 32.150 64.850 ;
      RECT 61.780 64.680 62.110 64.850 ;
      RECT 63.140 64.680 63.470 64.850 ;
      RECT 64.500 64.680 64.830 64.850 ;
      RECT 28.100 66.100 32.810 66.440 ;
      RECT 60.780 66.100 65.490 66.440 ;
      RECT 43.260 66.330 43.430 68.360 ;
      RECT 44.540 66.330 44.710 68.360 ;
      RECT 45.820 66.330 45.990 68.360 ;
      RECT 47.100 66.330 47.270 68.360 ;
      RECT 48.380 66.330 48.550 68.360 ;
      RECT 49.660 66.330 49.830 68.360 ;
      RECT 50.940 66.330 51.110 68.360 ;
      RECT 43.480 68.535 44.490 68.705 ;
      RECT 44.760 68.535 45.770 68.705 ;
      RECT 46.040 68.535 47.050 68.705 ;
      RECT 47.320 68.535 48.330 68.705 ;
      RECT 48.600 68.535 49.610 68.705 ;
      RECT 49.880 68.535 50.890 68.705 ;
      RECT 43.480 72.045 44.490 72.215 ;
      RECT 44.760 72.045 45.770 72.215 ;
      RECT 46.040 72.045 47.050 72.215 ;
      RECT 47.320 72.045 48.330 72.215 ;
      RECT 48.600 72.045 49.610 72.215 ;
      RECT 49.880 72.045 50.890 72.215 ;
      RECT 43.260 72.390 43.430 74.420 ;
      RECT 44.540 72.390 44.710 74.420 ;
      RECT 45.820 72.390 45.990 74.420 ;
      RECT 47.100 72.390 47.270 74.420 ;
      RECT 48.380 72.390 48.550 74.420 ;
      RECT 49.660 72.390 49.830 74.420 ;
      RECT 50.940 72.390 51.110 74.420 ;
      RECT 41.165 76.705 52.765 77.045 ;
      RECT 36.930 84.915 57.000 85.255 ;
      RECT 36.930 85.255 37.270 91.665 ;
      RECT 56.660 85.255 57.000 92.005 ;
      RECT 38.145 88.040 38.315 90.070 ;
      RECT 39.425 88.040 39.595 90.070 ;
      RECT 40.705 88.040 40.875 90.070 ;
      RECT 41.985 88.040 42.155 90.070 ;
      RECT 43.265 88.040 43.435 90.070 ;
      RECT 44.545 88.040 44.715 90.070 ;
      RECT 45.825 88.040 45.995 90.070 ;
      RECT 47.105 88.040 47.275 90.070 ;
      RECT 48.385 88.040 48.555 90.070 ;
      RECT 49.665 88.040 49.835 90.070 ;
      RECT 50.945 88.040 51.115 90.070 ;
      RECT 52.225 88.040 52.395 90.070 ;
      RECT 53.505 88.040 53.675 90.070 ;
      RECT 54.785 88.040 54.955 90.070 ;
      RECT 56.065 88.040 56.235 90.070 ;
      RECT 38.365 90.245 39.375 90.415 ;
      RECT 39.645 90.245 40.655 90.415 ;
      RECT 40.925 90.245 41.935 90.415 ;
      RECT 42.205 90.245 43.215 90.415 ;
      RECT 43.485 90.245 44.495 90.415 ;
      RECT 44.765 90.245 45.775 90.415 ;
      RECT 46.045 90.245 47.055 90.415 ;
      RECT 47.325 90.245 48.335 90.415 ;
      RECT 48.605 90.245 49.615 90.415 ;
      RECT 49.885 90.245 50.895 90.415 ;
      RECT 51.165 90.245 52.175 90.415 ;
      RECT 52.445 90.245 53.455 90.415 ;
      RECT 53.725 90.245 54.735 90.415 ;
      RECT 55.005 90.245 56.015 90.415 ;
      RECT 36.930 91.665 56.660 92.005 ;
      RECT 39.350 100.020 54.580 100.360 ;
      RECT 39.350 100.360 39.690 105.315 ;
      RECT 54.240 100.360 54.580 105.655 ;
      RECT 40.040 102.745 40.210 103.075 ;
      RECT 42.320 102.745 42.490 103.075 ;
      RECT 44.600 102.745 44.770 103.075 ;
      RECT 46.880 102.745 47.050 103.075 ;
      RECT 49.160 102.745 49.330 103.075 ;
      RECT 51.440 102.745 51.610 103.075 ;
      RECT 53.720 102.745 53.890 103.075 ;
      RECT 40.250 103.395 42.280 103.565 ;
      RECT 42.530 103.395 44.560 103.565 ;
      RECT 44.810 103.395 46.840 103.565 ;
      RECT 47.090 103.395 49.120 103.565 ;
      RECT 49.370 103.395 51.400 103.565 ;
      RECT 51.650 103.395 53.680 103.565 ;
      RECT 39.350 105.315 54.240 105.655 ;
      RECT 0.330 113.815 93.605 114.155 ;
      RECT 0.330 114.155 0.670 119.110 ;
      RECT 93.265 114.155 93.605 119.450 ;
      RECT 1.545 117.040 1.715 117.370 ;
      RECT 3.825 117.040 3.995 117.370 ;
      RECT 6.105 117.040 6.275 117.370 ;
      RECT 8.385 117.040 8.555 117.370 ;
      RECT 10.665 117.040 10.835 117.370 ;
      RECT 12.945 117.040 13.115 117.370 ;
      RECT 15.225 117.040 15.395 117.370 ;
      RECT 17.505 117.040 17.675 117.370 ;
      RECT 19.785 117.040 19.955 117.370 ;
      RECT 22.065 117.040 22.235 117.370 ;
      RECT 24.345 117.040 24.515 117.370 ;
      RECT 26.625 117.040 26.795 117.370 ;
      RECT 28.905 117.040 29.075 117.370 ;
      RECT 31.185 117.040 31.355 117.370 ;
      RECT 33.465 117.040 33.635 117.370 ;
      RECT 35.745 117.040 35.915 117.370 ;
      RECT 38.025 117.040 38.195 117.370 ;
      RECT 40.305 117.040 40.475 117.370 ;
      RECT 42.585 117.040 42.755 117.370 ;
      RECT 44.865 117.040 45.035 117.370 ;
      RECT 47.145 117.040 47.315 117.370 ;
      RECT 49.425 117.040 49.595 117.370 ;
      RECT 51.705 117.040 51.875 117.370 ;
      RECT 53.985 117.040 54.155 117.370 ;
      RECT 56.265 117.040 56.435 117.370 ;
      RECT 58.545 117.040 58.715 117.370 ;
      RECT 60.825 117.040 60.995 117.370 ;
      RECT 63.105 117.040 63.275 117.370 ;
      RECT 65.385 117.040 65.555 117.370 ;
      RECT 67.665 117.040 67.835 117.370 ;
      RECT 69.945 117.040 70.115 117.370 ;
      RECT 72.225 117.040 72.395 117.370 ;
      RECT 74.505 117.040 74.675 117.370 ;
      RECT 76.785 117.040 76.955 117.370 ;
      RECT 79.065 117.040 79.235 117.370 ;
      RECT 81.345 117.040 81.515 117.370 ;
      RECT 83.625 117.040 83.795 117.370 ;
      RECT 85.905 117.040 86.075 117.370 ;
      RECT 88.185 117.040 88.355 117.370 ;
      RECT 90.465 117.040 90.635 117.370 ;
      RECT 92.745 117.040 92.915 117.370 ;
      RECT 1.755 117.690 3.785 117.860 ;
      RECT 4.035 117.690 6.065 117.860 ;
      RECT 6.315 117.690 8.345 117.860 ;
      RECT 8.595 117.690 10.625 117.860 ;
      RECT 10.875 117.690 12.905 117.860 ;
      RECT 13.155 117.690 15.185 117.860 ;
      RECT 15.435 117.690 17.465 117.860 ;
      RECT 17.715 117.690 19.745 117.860 ;
      RECT 19.995 117.690 22.025 117.860 ;
      RECT 22.275 117.690 24.305 117.860 ;
      RECT 24.555 117.690 26.585 117.860 ;
      RECT 26.835 117.690 28.865 117.860 ;
      RECT 29.115 117.690 31.145 117.860 ;
      RECT 31.395 117.690 33.425 117.860 ;
      RECT 33.675 117.690 35.705 117.860 ;
      RECT 35.955 117.690 37.985 117.860 ;
      RECT 38.235 117.690 40.265 117.860 ;
      RECT 40.515 117.690 42.545 117.860 ;
      RECT 42.795 117.690 44.825 117.860 ;
      RECT 45.075 117.690 47.105 117.860 ;
      RECT 47.355 117.690 49.385 117.860 ;
      RECT 49.635 117.690 51.665 117.860 ;
      RECT 51.915 117.690 53.945 117.860 ;
      RECT 54.195 117.690 56.225 117.860 ;
      RECT 56.475 117.690 58.505 117.860 ;
      RECT 58.755 117.690 60.785 117.860 ;
      RECT 61.035 117.690 63.065 117.860 ;
      RECT 63.315 117.690 65.345 117.860 ;
      RECT 65.595 117.690 67.625 117.860 ;
      RECT 67.875 117.690 69.905 117.860 ;
      RECT 70.155 117.690 72.185 117.860 ;
      RECT 72.435 117.690 74.465 117.860 ;
      RECT 74.715 117.690 76.745 117.860 ;
      RECT 76.995 117.690 79.025 117.860 ;
      RECT 79.275 117.690 81.305 117.860 ;
      RECT 81.555 117.690 83.585 117.860 ;
      RECT 83.835 117.690 85.865 117.860 ;
      RECT 86.115 117.690 88.145 117.860 ;
      RECT 88.395 117.690 90.425 117.860 ;
      RECT 90.675 117.690 92.705 117.860 ;
      RECT 0.330 119.110 93.265 119.450 ;
      RECT 31.230 127.610 36.280 127.950 ;
      RECT 44.440 127.610 49.490 127.950 ;
      RECT 57.650 127.610 62.700 127.950 ;
      RECT 31.230 127.950 31.570 132.905 ;
      RECT 35.940 127.950 36.280 132.905 ;
      RECT 44.440 127.950 44.780 132.905 ;
      RECT 49.150 127.950 49.490 132.905 ;
      RECT 57.650 127.950 57.990 132.905 ;
      RECT 62.360 127.950 62.700 132.905 ;
      RECT 33.280 129.235 33.450 131.265 ;
      RECT 34.060 129.235 34.230 131.265 ;
      RECT 46.490 129.235 46.660 131.265 ;
      RECT 47.270 129.235 47.440 131.265 ;
      RECT 59.700 129.235 59.870 131.265 ;
      RECT 60.480 129.235 60.650 131.265 ;
      RECT 31.920 130.245 32.090 131.255 ;
      RECT 32.700 130.245 32.870 131.255 ;
      RECT 34.640 130.245 34.810 131.255 ;
      RECT 35.420 130.245 35.590 131.255 ;
      RECT 45.130 130.245 45.300 131.255 ;
      RECT 45.910 130.245 46.080 131.255 ;
      RECT 47.850 130.245 48.020 131.255 ;
      RECT 48.630 130.245 48.800 131.255 ;
      RECT 58.340 130.245 58.510 131.255 ;
      RECT 59.120 130.245 59.290 131.255 ;
      RECT 61.060 130.245 61.230 131.255 ;
      RECT 61.840 130.245 62.010 131.255 ;
      RECT 32.230 131.485 32.560 131.655 ;
      RECT 33.590 131.485 33.920 131.655 ;
      RECT 34.950 131.485 35.280 131.655 ;
      RECT 45.440 131.485 45.770 131.655 ;
      RECT 46.800 131.485 47.130 131.655 ;
      RECT 48.160 131.485 48.490 131.655 ;
      RECT 58.650 131.485 58.980 131.655 ;
      RECT 60.010 131.485 60.340 131.655 ;
      RECT 61.370 131.485 61.700 131.655 ;
      RECT 31.230 132.905 36.280 133.245 ;
      RECT 44.440 132.905 49.490 133.245 ;
      RECT 57.650 132.905 62.700 133.245 ;
      RECT 31.425 141.260 43.025 141.600 ;
      RECT 50.905 141.260 62.505 141.600 ;
      RECT 31.425 141.600 31.765 154.260 ;
      RECT 42.685 141.600 43.025 154.260 ;
      RECT 50.905 141.600 51.245 154.260 ;
      RECT 62.165 141.600 62.505 154.260 ;
      RECT 33.520 143.885 33.690 145.915 ;
      RECT 34.800 143.885 34.970 145.915 ;
      RECT 36.080 143.885 36.250 145.915 ;
      RECT 37.360 143.885 37.530 145.915 ;
      RECT 38.640 143.885 38.810 145.915 ;
      RECT 39.920 143.885 40.090 145.915 ;
      RECT 41.200 143.885 41.370 145.915 ;
      RECT 52.560 143.885 52.730 145.915 ;
      RECT 53.840 143.885 54.010 145.915 ;
      RECT 55.120 143.885 55.290 145.915 ;
      RECT 56.400 143.885 56.570 145.915 ;
      RECT 57.680 143.885 57.850 145.915 ;
      RECT 58.960 143.885 59.130 145.915 ;
      RECT 60.240 143.885 60.410 145.915 ;
      RECT 33.740 146.090 34.750 146.260 ;
      RECT 35.020 146.090 36.030 146.260 ;
      RECT 36.300 146.090 37.310 146.260 ;
      RECT 37.580 146.090 38.590 146.260 ;
      RECT 38.860 146.090 39.870 146.260 ;
      RECT 40.140 146.090 41.150 146.260 ;
      RECT 52.780 146.090 53.790 146.260 ;
      RECT 54.060 146.090 55.070 146.260 ;
      RECT 55.340 146.090 56.350 146.260 ;
      RECT 56.620 146.090 57.630 146.260 ;
      RECT 57.900 146.090 58.910 146.260 ;
      RECT 59.180 146.090 60.190 146.260 ;
      RECT 33.740 149.600 34.750 149.770 ;
      RECT 35.020 149.600 36.030 149.770 ;
      RECT 36.300 149.600 37.310 149.770 ;
      RECT 37.580 149.600 38.590 149.770 ;
      RECT 38.860 149.600 39.870 149.770 ;
      RECT 40.140 149.600 41.150 149.770 ;
      RECT 52.780 149.600 53.790 149.770 ;
      RECT 54.060 149.600 55.070 149.770 ;
      RECT 55.340 149.600 56.350 149.770 ;
      RECT 56.620 149.600 57.630 149.770 ;
      RECT 57.900 149.600 58.910 149.770 ;
      RECT 59.180 149.600 60.190 149.770 ;
      RECT 33.520 149.945 33.690 151.975 ;
      RECT 34.800 149.945 34.970 151.975 ;
      RECT 36.080 149.945 36.250 151.975 ;
      RECT 37.360 149.945 37.530 151.975 ;
      RECT 38.640 149.945 38.810 151.975 ;
      RECT 39.920 149.945 40.090 151.975 ;
      RECT 41.200 149.945 41.370 151.975 ;
      RECT 52.560 149.945 52.730 151.975 ;
      RECT 53.840 149.945 54.010 151.975 ;
      RECT 55.120 149.945 55.290 151.975 ;
      RECT 56.400 149.945 56.570 151.975 ;
      RECT 57.680 149.945 57.850 151.975 ;
      RECT 58.960 149.945 59.130 151.975 ;
      RECT 60.240 149.945 60.410 151.975 ;
      RECT 31.425 154.260 43.025 154.600 ;
      RECT 50.905 154.260 62.505 154.600 ;
      RECT 5.860 162.595 8.340 162.935 ;
      RECT 40.755 162.595 53.175 162.935 ;
      RECT 5.860 162.935 6.200 166.345 ;
      RECT 8.000 162.935 8.340 166.345 ;
      RECT 40.755 162.935 41.095 211.345 ;
      RECT 52.835 162.935 53.175 211.345 ;
      RECT 6.625 164.230 6.795 165.240 ;
      RECT 7.405 164.230 7.575 165.240 ;
      RECT 46.100 164.370 46.270 168.100 ;
      RECT 46.880 164.370 47.050 168.100 ;
      RECT 47.660 164.370 47.830 168.100 ;
      RECT 6.935 165.425 7.265 165.595 ;
      RECT 5.860 166.345 8.340 166.685 ;
      RECT 5.960 168.015 8.240 168.355 ;
      RECT 5.960 168.355 6.300 172.810 ;
      RECT 7.900 168.355 8.240 172.810 ;
      RECT 46.410 168.425 46.740 168.595 ;
      RECT 47.190 168.425 47.520 168.595 ;
      RECT 6.625 169.640 6.795 171.670 ;
      RECT 7.405 169.640 7.575 171.670 ;
      RECT 43.040 171.580 43.210 179.390 ;
      RECT 44.320 171.580 44.490 179.390 ;
      RECT 45.600 171.580 45.770 179.390 ;
      RECT 46.880 171.580 47.050 179.390 ;
      RECT 48.160 171.580 48.330 179.390 ;
      RECT 49.440 171.580 49.610 179.390 ;
      RECT 50.720 171.580 50.890 179.390 ;
      RECT 6.935 171.890 7.265 172.060 ;
      RECT 5.960 172.810 8.240 173.150 ;
      RECT 43.260 179.675 44.270 179.845 ;
      RECT 44.540 179.675 45.550 179.845 ;
      RECT 45.820 179.675 46.830 179.845 ;
      RECT 47.100 179.675 48.110 179.845 ;
      RECT 48.380 179.675 49.390 179.845 ;
      RECT 49.660 179.675 50.670 179.845 ;
      RECT 43.260 183.185 44.270 183.355 ;
      RECT 44.540 183.185 45.550 183.355 ;
      RECT 45.820 183.185 46.830 183.355 ;
      RECT 47.100 183.185 48.110 183.355 ;
      RECT 48.380 183.185 49.390 183.355 ;
      RECT 49.660 183.185 50.670 183.355 ;
      RECT 43.040 183.640 43.210 191.450 ;
      RECT 44.320 183.640 44.490 191.450 ;
      RECT 45.600 183.640 45.770 191.450 ;
      RECT 46.880 183.640 47.050 191.450 ;
      RECT 48.160 183.640 48.330 191.450 ;
      RECT 49.440 183.640 49.610 191.450 ;
      RECT 50.720 183.640 50.890 191.450 ;
      RECT 61.295 193.460 73.455 193.800 ;
      RECT 61.295 193.800 61.635 213.800 ;
      RECT 73.115 193.800 73.455 213.800 ;
      RECT 65.150 194.735 65.320 198.465 ;
      RECT 69.430 194.735 69.600 198.465 ;
      RECT 44.930 196.620 45.100 200.350 ;
      RECT 45.710 196.620 45.880 200.350 ;
      RECT 46.490 196.620 46.660 200.350 ;
      RECT 47.270 196.620 47.440 200.350 ;
      RECT 48.050 196.620 48.220 200.350 ;
      RECT 48.830 196.620 49.000 200.350 ;
      RECT 65.510 198.790 69.240 198.960 ;
      RECT 45.240 200.675 45.570 200.845 ;
      RECT 46.020 200.675 46.350 200.845 ;
      RECT 46.800 200.675 47.130 200.845 ;
      RECT 47.580 200.675 47.910 200.845 ;
      RECT 48.360 200.675 48.690 200.845 ;
      RECT 65.150 200.895 65.320 201.225 ;
      RECT 69.430 200.895 69.600 201.225 ;
      RECT 65.510 201.460 69.240 201.630 ;
      RECT 66.650 203.565 66.820 203.895 ;
      RECT 67.930 203.565 68.100 203.895 ;
      RECT 66.870 204.130 67.880 204.300 ;
      RECT 45.240 204.185 45.570 204.355 ;
      RECT 46.020 204.185 46.350 204.355 ;
      RECT 46.800 204.185 47.130 204.355 ;
      RECT 47.580 204.185 47.910 204.355 ;
      RECT 48.360 204.185 48.690 204.355 ;
      RECT 44.930 204.680 45.100 208.410 ;
      RECT 45.710 204.680 45.880 208.410 ;
      RECT 46.490 204.680 46.660 208.410 ;
      RECT 47.270 204.680 47.440 208.410 ;
      RECT 48.050 204.680 48.220 208.410 ;
      RECT 48.830 204.680 49.000 208.410 ;
      RECT 17.160 205.980 32.040 206.320 ;
      RECT 17.160 206.320 17.500 218.230 ;
      RECT 31.700 206.320 32.040 218.570 ;
      RECT 63.390 208.185 63.560 209.195 ;
      RECT 64.170 208.185 64.340 209.195 ;
      RECT 64.950 208.185 65.120 209.195 ;
      RECT 65.730 208.185 65.900 209.195 ;
      RECT 66.510 208.185 66.680 209.195 ;
      RECT 67.290 208.185 67.460 209.195 ;
      RECT 68.070 208.185 68.240 209.195 ;
      RECT 68.850 208.185 69.020 209.195 ;
      RECT 69.630 208.185 69.800 209.195 ;
      RECT 70.410 208.185 70.580 209.195 ;
      RECT 71.190 208.185 71.360 209.195 ;
      RECT 63.700 209.380 64.030 209.550 ;
      RECT 64.480 209.380 64.810 209.550 ;
      RECT 65.260 209.380 65.590 209.550 ;
      RECT 66.040 209.380 66.370 209.550 ;
      RECT 66.820 209.380 67.150 209.550 ;
      RECT 67.600 209.380 67.930 209.550 ;
      RECT 68.380 209.380 68.710 209.550 ;
      RECT 69.160 209.380 69.490 209.550 ;
      RECT 69.940 209.380 70.270 209.550 ;
      RECT 70.720 209.380 71.050 209.550 ;
      RECT 40.755 211.345 53.175 211.685 ;
      RECT 19.445 212.115 19.615 213.125 ;
      RECT 20.225 212.115 20.395 213.125 ;
      RECT 21.005 212.115 21.175 213.125 ;
      RECT 21.785 212.115 21.955 213.125 ;
      RECT 22.565 212.115 22.735 213.125 ;
      RECT 23.345 212.115 23.515 213.125 ;
      RECT 24.125 212.115 24.295 213.125 ;
      RECT 24.905 212.115 25.075 213.125 ;
      RECT 25.685 212.115 25.855 213.125 ;
      RECT 26.465 212.115 26.635 213.125 ;
      RECT 27.245 212.115 27.415 213.125 ;
      RECT 28.025 212.115 28.195 213.125 ;
      RECT 28.805 212.115 28.975 213.125 ;
      RECT 29.585 212.115 29.755 213.125 ;
      RECT 41.915 213.015 52.015 213.355 ;
      RECT 19.755 213.310 20.085 213.480 ;
      RECT 20.535 213.310 20.865 213.480 ;
      RECT 21.315 213.310 21.645 213.480 ;
      RECT 22.095 213.310 22.425 213.480 ;
      RECT 22.875 213.310 23.205 213.480 ;
      RECT 23.655 213.310 23.985 213.480 ;
      RECT 24.435 213.310 24.765 213.480 ;
      RECT 25.215 213.310 25.545 213.480 ;
      RECT 25.995 213.310 26.325 213.480 ;
      RECT 26.775 213.310 27.105 213.480 ;
      RECT 27.555 213.310 27.885 213.480 ;
      RECT 28.335 213.310 28.665 213.480 ;
      RECT 29.115 213.310 29.445 213.480 ;
      RECT 41.915 213.355 42.255 232.195 ;
      RECT 51.675 213.355 52.015 232.195 ;
      RECT 61.295 213.800 73.455 214.140 ;
      RECT 44.930 215.150 45.100 216.160 ;
      RECT 45.710 215.150 45.880 216.160 ;
      RECT 46.490 215.150 46.660 216.160 ;
      RECT 47.270 215.150 47.440 216.160 ;
      RECT 48.050 215.150 48.220 216.160 ;
      RECT 48.830 215.150 49.000 216.160 ;
      RECT 61.685 215.470 73.065 215.810 ;
      RECT 61.685 215.810 62.025 232.195 ;
      RECT 72.725 215.810 73.065 232.195 ;
      RECT 45.240 216.390 45.570 216.560 ;
      RECT 46.020 216.390 46.350 216.560 ;
      RECT 46.800 216.390 47.130 216.560 ;
      RECT 47.580 216.390 47.910 216.560 ;
      RECT 48.360 216.390 48.690 216.560 ;
      RECT 17.160 218.230 31.700 218.570 ;
      RECT 16.770 219.900 32.430 220.240 ;
      RECT 45.240 219.900 45.570 220.070 ;
      RECT 46.020 219.900 46.350 220.070 ;
      RECT 46.800 219.900 47.130 220.070 ;
      RECT 47.580 219.900 47.910 220.070 ;
      RECT 48.360 219.900 48.690 220.070 ;
      RECT 63.780 220.095 63.950 222.125 ;
      RECT 64.560 220.095 64.730 222.125 ;
      RECT 65.340 220.095 65.510 222.125 ;
      RECT 66.120 220.095 66.290 222.125 ;
      RECT 66.900 220.095 67.070 222.125 ;
      RECT 67.680 220.095 67.850 222.125 ;
      RECT 68.460 220.095 68.630 222.125 ;
      RECT 69.240 220.095 69.410 222.125 ;
      RECT 70.020 220.095 70.190 222.125 ;
      RECT 70.800 220.095 70.970 222.125 ;
      RECT 16.770 220.240 17.110 232.195 ;
      RECT 32.090 220.240 32.430 232.535 ;
      RECT 44.930 220.300 45.100 221.310 ;
      RECT 45.710 220.300 45.880 221.310 ;
      RECT 46.490 220.300 46.660 221.310 ;
      RECT 47.270 220.300 47.440 221.310 ;
      RECT 48.050 220.300 48.220 221.310 ;
      RECT 48.830 220.300 49.000 221.310 ;
      RECT 64.090 222.345 64.420 222.515 ;
      RECT 64.870 222.345 65.200 222.515 ;
      RECT 65.650 222.345 65.980 222.515 ;
      RECT 66.430 222.345 66.760 222.515 ;
      RECT 67.210 222.345 67.540 222.515 ;
      RECT 67.990 222.345 68.320 222.515 ;
      RECT 68.770 222.345 69.100 222.515 ;
      RECT 69.550 222.345 69.880 222.515 ;
      RECT 70.330 222.345 70.660 222.515 ;
      RECT 19.055 225.025 19.225 227.055 ;
      RECT 19.835 225.025 20.005 227.055 ;
      RECT 20.615 225.025 20.785 227.055 ;
      RECT 21.395 225.025 21.565 227.055 ;
      RECT 22.175 225.025 22.345 227.055 ;
      RECT 22.955 225.025 23.125 227.055 ;
      RECT 23.735 225.025 23.905 227.055 ;
      RECT 24.515 225.025 24.685 227.055 ;
      RECT 25.295 225.025 25.465 227.055 ;
      RECT 26.075 225.025 26.245 227.055 ;
      RECT 26.855 225.025 27.025 227.055 ;
      RECT 27.635 225.025 27.805 227.055 ;
      RECT 28.415 225.025 28.585 227.055 ;
      RECT 29.195 225.025 29.365 227.055 ;
      RECT 29.975 225.025 30.145 227.055 ;
      RECT 43.760 225.830 43.930 226.160 ;
      RECT 44.540 225.830 44.710 226.160 ;
      RECT 45.320 225.830 45.490 226.160 ;
      RECT 46.100 225.830 46.270 226.160 ;
      RECT 46.880 225.830 47.050 226.160 ;
      RECT 47.660 225.830 47.830 226.160 ;
      RECT 48.440 225.830 48.610 226.160 ;
      RECT 49.220 225.830 49.390 226.160 ;
      RECT 50.000 225.830 50.170 226.160 ;
      RECT 44.070 226.480 44.400 226.650 ;
      RECT 44.850 226.480 45.180 226.650 ;
      RECT 45.630 226.480 45.960 226.650 ;
      RECT 46.410 226.480 46.740 226.650 ;
      RECT 47.190 226.480 47.520 226.650 ;
      RECT 47.970 226.480 48.300 226.650 ;
      RECT 48.750 226.480 49.080 226.650 ;
      RECT 49.530 226.480 49.860 226.650 ;
      RECT 19.365 227.275 19.695 227.445 ;
      RECT 20.145 227.275 20.475 227.445 ;
      RECT 20.925 227.275 21.255 227.445 ;
      RECT 21.705 227.275 22.035 227.445 ;
      RECT 22.485 227.275 22.815 227.445 ;
      RECT 23.265 227.275 23.595 227.445 ;
      RECT 24.045 227.275 24.375 227.445 ;
      RECT 24.825 227.275 25.155 227.445 ;
      RECT 25.605 227.275 25.935 227.445 ;
      RECT 26.385 227.275 26.715 227.445 ;
      RECT 27.165 227.275 27.495 227.445 ;
      RECT 27.945 227.275 28.275 227.445 ;
      RECT 28.725 227.275 29.055 227.445 ;
      RECT 29.505 227.275 29.835 227.445 ;
      RECT 66.650 227.950 66.820 228.280 ;
      RECT 67.930 227.950 68.100 228.280 ;
      RECT 44.070 228.490 44.400 228.660 ;
      RECT 44.850 228.490 45.180 228.660 ;
      RECT 45.630 228.490 45.960 228.660 ;
      RECT 46.410 228.490 46.740 228.660 ;
      RECT 47.190 228.490 47.520 228.660 ;
      RECT 47.970 228.490 48.300 228.660 ;
      RECT 48.750 228.490 49.080 228.660 ;
      RECT 49.530 228.490 49.860 228.660 ;
      RECT 66.870 228.560 67.880 228.730 ;
      RECT 43.760 228.980 43.930 229.310 ;
      RECT 44.540 228.980 44.710 229.310 ;
      RECT 45.320 228.980 45.490 229.310 ;
      RECT 46.100 228.980 46.270 229.310 ;
      RECT 46.880 228.980 47.050 229.310 ;
      RECT 47.660 228.980 47.830 229.310 ;
      RECT 48.440 228.980 48.610 229.310 ;
      RECT 49.220 228.980 49.390 229.310 ;
      RECT 50.000 228.980 50.170 229.310 ;
      RECT 65.150 230.665 65.320 230.995 ;
      RECT 69.430 230.665 69.600 230.995 ;
      RECT 65.510 231.275 69.240 231.445 ;
      RECT 16.770 232.195 32.090 232.535 ;
      RECT 41.915 232.195 52.015 232.535 ;
      RECT 61.685 232.195 73.065 232.535 ;
    LAYER met1 ;
      RECT 0.000 0.000 93.935 233.050 ;
    LAYER met2 ;
      RECT 0.000 0.000 93.935 233.050 ;
    LAYER met3 ;
      RECT 0.000 0.000 15.015 1.300 ;
      RECT 15.915 0.000 78.015 1.300 ;
      RECT 78.915 0.000 82.415 231.750 ;
      RECT 82.415 0.000 93.935 233.050 ;
      RECT 15.315 1.000 15.615 1.300 ;
      RECT 78.315 1.000 78.615 1.300 ;
      RECT 0.000 1.300 78.915 231.750 ;
      RECT 0.000 231.750 11.515 233.050 ;
      RECT 11.815 231.750 12.115 232.050 ;
      RECT 12.415 231.750 22.015 233.050 ;
      RECT 22.915 231.750 25.515 233.050 ;
      RECT 26.415 231.750 81.515 233.050 ;
      RECT 22.275 232.210 22.315 232.590 ;
      RECT 22.615 232.210 22.655 232.590 ;
      RECT 25.775 232.210 25.815 232.590 ;
      RECT 26.115 232.210 26.155 232.590 ;
      RECT 81.775 232.210 81.815 232.590 ;
      RECT 82.115 232.210 82.155 232.590 ;
    LAYER met4 ;
      RECT 0.000 0.000 93.935 87.750 ;
      RECT 0.615 87.750 0.915 88.050 ;
      RECT 1.300 87.750 93.935 146.750 ;
      RECT 0.000 88.650 1.300 145.850 ;
      RECT 0.600 146.135 0.930 146.150 ;
      RECT 0.600 146.450 0.930 146.465 ;
      RECT 0.000 146.750 93.935 169.650 ;
      RECT 0.000 169.650 92.635 170.550 ;
      RECT 93.000 169.935 93.330 169.950 ;
      RECT 93.000 170.250 93.330 170.265 ;
      RECT 0.000 170.550 93.935 233.050 ;
    LAYER met5 ;
      RECT 0.000 0.000 93.935 233.050 ;
  END
END comparator

END LIBRARY
