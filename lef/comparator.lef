VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO comparator
  CLASS BLOCK ;
  FOREIGN comparator 0 0 ;
  ORIGIN 0 0 ;
  SIZE 93.935 BY 220.800 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 81.815 219.800 82.115 220.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 11.815 219.800 12.115 220.800 ;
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
        RECT 22.315 219.800 22.615 220.800 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.815 219.800 26.115 220.800 ;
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
      RECT 33.645 141.260 43.025 141.600 ;
      RECT 50.905 141.260 60.285 141.600 ;
      RECT 33.645 141.600 33.985 148.010 ;
      RECT 42.685 141.600 43.025 148.350 ;
      RECT 50.905 141.600 51.245 148.010 ;
      RECT 59.945 141.600 60.285 148.350 ;
      RECT 34.410 143.885 34.580 145.915 ;
      RECT 35.690 143.885 35.860 145.915 ;
      RECT 36.970 143.885 37.140 145.915 ;
      RECT 38.250 143.885 38.420 145.915 ;
      RECT 39.530 143.885 39.700 145.915 ;
      RECT 40.810 143.885 40.980 145.915 ;
      RECT 42.090 143.885 42.260 145.915 ;
      RECT 51.670 143.885 51.840 145.915 ;
      RECT 52.950 143.885 53.120 145.915 ;
      RECT 54.230 143.885 54.400 145.915 ;
      RECT 55.510 143.885 55.680 145.915 ;
      RECT 56.790 143.885 56.960 145.915 ;
      RECT 58.070 143.885 58.240 145.915 ;
      RECT 59.350 143.885 59.520 145.915 ;
      RECT 34.630 146.090 35.640 146.260 ;
      RECT 35.910 146.090 36.920 146.260 ;
      RECT 37.190 146.090 38.200 146.260 ;
      RECT 38.470 146.090 39.480 146.260 ;
      RECT 39.750 146.090 40.760 146.260 ;
      RECT 41.030 146.090 42.040 146.260 ;
      RECT 51.890 146.090 52.900 146.260 ;
      RECT 53.170 146.090 54.180 146.260 ;
      RECT 54.450 146.090 55.460 146.260 ;
      RECT 55.730 146.090 56.740 146.260 ;
      RECT 57.010 146.090 58.020 146.260 ;
      RECT 58.290 146.090 59.300 146.260 ;
      RECT 33.645 148.010 42.685 148.350 ;
      RECT 50.905 148.010 59.945 148.350 ;
      RECT 5.860 156.345 8.340 156.685 ;
      RECT 40.755 156.345 53.175 156.685 ;
      RECT 5.860 156.685 6.200 160.095 ;
      RECT 8.000 156.685 8.340 160.095 ;
      RECT 40.755 156.685 41.095 199.095 ;
      RECT 52.835 156.685 53.175 199.095 ;
      RECT 6.625 157.980 6.795 158.990 ;
      RECT 7.405 157.980 7.575 158.990 ;
      RECT 46.100 158.120 46.270 161.850 ;
      RECT 46.880 158.120 47.050 161.850 ;
      RECT 47.660 158.120 47.830 161.850 ;
      RECT 6.935 159.175 7.265 159.345 ;
      RECT 5.860 160.095 8.340 160.435 ;
      RECT 5.960 161.765 8.240 162.105 ;
      RECT 5.960 162.105 6.300 166.560 ;
      RECT 7.900 162.105 8.240 166.560 ;
      RECT 46.410 162.175 46.740 162.345 ;
      RECT 47.190 162.175 47.520 162.345 ;
      RECT 6.625 163.390 6.795 165.420 ;
      RECT 7.405 163.390 7.575 165.420 ;
      RECT 43.040 165.330 43.210 173.140 ;
      RECT 44.320 165.330 44.490 173.140 ;
      RECT 45.600 165.330 45.770 173.140 ;
      RECT 46.880 165.330 47.050 173.140 ;
      RECT 48.160 165.330 48.330 173.140 ;
      RECT 49.440 165.330 49.610 173.140 ;
      RECT 50.720 165.330 50.890 173.140 ;
      RECT 6.935 165.640 7.265 165.810 ;
      RECT 5.960 166.560 8.240 166.900 ;
      RECT 43.260 173.425 44.270 173.595 ;
      RECT 44.540 173.425 45.550 173.595 ;
      RECT 45.820 173.425 46.830 173.595 ;
      RECT 47.100 173.425 48.110 173.595 ;
      RECT 48.380 173.425 49.390 173.595 ;
      RECT 49.660 173.425 50.670 173.595 ;
      RECT 43.260 176.935 44.270 177.105 ;
      RECT 44.540 176.935 45.550 177.105 ;
      RECT 45.820 176.935 46.830 177.105 ;
      RECT 47.100 176.935 48.110 177.105 ;
      RECT 48.380 176.935 49.390 177.105 ;
      RECT 49.660 176.935 50.670 177.105 ;
      RECT 43.040 177.390 43.210 185.200 ;
      RECT 44.320 177.390 44.490 185.200 ;
      RECT 45.600 177.390 45.770 185.200 ;
      RECT 46.880 177.390 47.050 185.200 ;
      RECT 48.160 177.390 48.330 185.200 ;
      RECT 49.440 177.390 49.610 185.200 ;
      RECT 50.720 177.390 50.890 185.200 ;
      RECT 61.295 184.595 75.015 184.935 ;
      RECT 61.295 184.935 61.635 203.265 ;
      RECT 74.675 184.935 75.015 203.265 ;
      RECT 65.930 185.870 66.100 189.600 ;
      RECT 70.210 185.870 70.380 189.600 ;
      RECT 66.290 189.925 70.020 190.095 ;
      RECT 44.930 190.230 45.100 191.240 ;
      RECT 45.710 190.230 45.880 191.240 ;
      RECT 46.490 190.230 46.660 191.240 ;
      RECT 47.270 190.230 47.440 191.240 ;
      RECT 48.050 190.230 48.220 191.240 ;
      RECT 48.830 190.230 49.000 191.240 ;
      RECT 45.240 191.425 45.570 191.595 ;
      RECT 46.020 191.425 46.350 191.595 ;
      RECT 46.800 191.425 47.130 191.595 ;
      RECT 47.580 191.425 47.910 191.595 ;
      RECT 48.360 191.425 48.690 191.595 ;
      RECT 65.930 192.030 66.100 192.360 ;
      RECT 70.210 192.030 70.380 192.360 ;
      RECT 66.290 192.595 70.020 192.765 ;
      RECT 17.160 193.730 32.040 194.070 ;
      RECT 17.160 194.070 17.500 205.980 ;
      RECT 31.700 194.070 32.040 206.320 ;
      RECT 45.240 194.935 45.570 195.105 ;
      RECT 46.020 194.935 46.350 195.105 ;
      RECT 46.800 194.935 47.130 195.105 ;
      RECT 47.580 194.935 47.910 195.105 ;
      RECT 48.360 194.935 48.690 195.105 ;
      RECT 44.930 195.290 45.100 196.300 ;
      RECT 45.710 195.290 45.880 196.300 ;
      RECT 46.490 195.290 46.660 196.300 ;
      RECT 47.270 195.290 47.440 196.300 ;
      RECT 48.050 195.290 48.220 196.300 ;
      RECT 48.830 195.290 49.000 196.300 ;
      RECT 63.390 197.150 63.560 198.160 ;
      RECT 64.170 197.150 64.340 198.160 ;
      RECT 64.950 197.150 65.120 198.160 ;
      RECT 65.730 197.150 65.900 198.160 ;
      RECT 66.510 197.150 66.680 198.160 ;
      RECT 67.290 197.150 67.460 198.160 ;
      RECT 68.070 197.150 68.240 198.160 ;
      RECT 68.850 197.150 69.020 198.160 ;
      RECT 69.630 197.150 69.800 198.160 ;
      RECT 70.410 197.150 70.580 198.160 ;
      RECT 71.190 197.150 71.360 198.160 ;
      RECT 71.970 197.150 72.140 198.160 ;
      RECT 72.750 197.150 72.920 198.160 ;
      RECT 63.700 198.345 64.030 198.515 ;
      RECT 64.480 198.345 64.810 198.515 ;
      RECT 65.260 198.345 65.590 198.515 ;
      RECT 66.040 198.345 66.370 198.515 ;
      RECT 66.820 198.345 67.150 198.515 ;
      RECT 67.600 198.345 67.930 198.515 ;
      RECT 68.380 198.345 68.710 198.515 ;
      RECT 69.160 198.345 69.490 198.515 ;
      RECT 69.940 198.345 70.270 198.515 ;
      RECT 70.720 198.345 71.050 198.515 ;
      RECT 71.500 198.345 71.830 198.515 ;
      RECT 72.280 198.345 72.610 198.515 ;
      RECT 40.755 199.095 53.175 199.435 ;
      RECT 19.445 199.865 19.615 200.875 ;
      RECT 20.225 199.865 20.395 200.875 ;
      RECT 21.005 199.865 21.175 200.875 ;
      RECT 21.785 199.865 21.955 200.875 ;
      RECT 22.565 199.865 22.735 200.875 ;
      RECT 23.345 199.865 23.515 200.875 ;
      RECT 24.125 199.865 24.295 200.875 ;
      RECT 24.905 199.865 25.075 200.875 ;
      RECT 25.685 199.865 25.855 200.875 ;
      RECT 26.465 199.865 26.635 200.875 ;
      RECT 27.245 199.865 27.415 200.875 ;
      RECT 28.025 199.865 28.195 200.875 ;
      RECT 28.805 199.865 28.975 200.875 ;
      RECT 29.585 199.865 29.755 200.875 ;
      RECT 41.915 200.765 52.015 201.105 ;
      RECT 19.755 201.060 20.085 201.230 ;
      RECT 20.535 201.060 20.865 201.230 ;
      RECT 21.315 201.060 21.645 201.230 ;
      RECT 22.095 201.060 22.425 201.230 ;
      RECT 22.875 201.060 23.205 201.230 ;
      RECT 23.655 201.060 23.985 201.230 ;
      RECT 24.435 201.060 24.765 201.230 ;
      RECT 25.215 201.060 25.545 201.230 ;
      RECT 25.995 201.060 26.325 201.230 ;
      RECT 26.775 201.060 27.105 201.230 ;
      RECT 27.555 201.060 27.885 201.230 ;
      RECT 28.335 201.060 28.665 201.230 ;
      RECT 29.115 201.060 29.445 201.230 ;
      RECT 41.915 201.105 42.255 219.945 ;
      RECT 51.675 201.105 52.015 219.945 ;
      RECT 44.930 202.900 45.100 203.910 ;
      RECT 45.710 202.900 45.880 203.910 ;
      RECT 46.490 202.900 46.660 203.910 ;
      RECT 47.270 202.900 47.440 203.910 ;
      RECT 48.050 202.900 48.220 203.910 ;
      RECT 48.830 202.900 49.000 203.910 ;
      RECT 61.295 203.265 75.015 203.605 ;
      RECT 45.240 204.140 45.570 204.310 ;
      RECT 46.020 204.140 46.350 204.310 ;
      RECT 46.800 204.140 47.130 204.310 ;
      RECT 47.580 204.140 47.910 204.310 ;
      RECT 48.360 204.140 48.690 204.310 ;
      RECT 62.075 204.935 74.235 205.275 ;
      RECT 62.075 205.275 62.415 219.945 ;
      RECT 73.895 205.275 74.235 219.945 ;
      RECT 17.160 205.980 31.700 206.320 ;
      RECT 16.770 207.650 32.430 207.990 ;
      RECT 45.240 207.650 45.570 207.820 ;
      RECT 46.020 207.650 46.350 207.820 ;
      RECT 46.800 207.650 47.130 207.820 ;
      RECT 47.580 207.650 47.910 207.820 ;
      RECT 48.360 207.650 48.690 207.820 ;
      RECT 16.770 207.990 17.110 219.945 ;
      RECT 32.090 207.990 32.430 220.285 ;
      RECT 44.930 208.050 45.100 209.060 ;
      RECT 45.710 208.050 45.880 209.060 ;
      RECT 46.490 208.050 46.660 209.060 ;
      RECT 47.270 208.050 47.440 209.060 ;
      RECT 48.050 208.050 48.220 209.060 ;
      RECT 48.830 208.050 49.000 209.060 ;
      RECT 64.170 210.060 64.340 212.090 ;
      RECT 64.950 210.060 65.120 212.090 ;
      RECT 65.730 210.060 65.900 212.090 ;
      RECT 66.510 210.060 66.680 212.090 ;
      RECT 67.290 210.060 67.460 212.090 ;
      RECT 68.070 210.060 68.240 212.090 ;
      RECT 68.850 210.060 69.020 212.090 ;
      RECT 69.630 210.060 69.800 212.090 ;
      RECT 70.410 210.060 70.580 212.090 ;
      RECT 71.190 210.060 71.360 212.090 ;
      RECT 71.970 210.060 72.140 212.090 ;
      RECT 64.480 212.310 64.810 212.480 ;
      RECT 65.260 212.310 65.590 212.480 ;
      RECT 66.040 212.310 66.370 212.480 ;
      RECT 66.820 212.310 67.150 212.480 ;
      RECT 67.600 212.310 67.930 212.480 ;
      RECT 68.380 212.310 68.710 212.480 ;
      RECT 69.160 212.310 69.490 212.480 ;
      RECT 69.940 212.310 70.270 212.480 ;
      RECT 70.720 212.310 71.050 212.480 ;
      RECT 71.500 212.310 71.830 212.480 ;
      RECT 19.055 212.775 19.225 214.805 ;
      RECT 19.835 212.775 20.005 214.805 ;
      RECT 20.615 212.775 20.785 214.805 ;
      RECT 21.395 212.775 21.565 214.805 ;
      RECT 22.175 212.775 22.345 214.805 ;
      RECT 22.955 212.775 23.125 214.805 ;
      RECT 23.735 212.775 23.905 214.805 ;
      RECT 24.515 212.775 24.685 214.805 ;
      RECT 25.295 212.775 25.465 214.805 ;
      RECT 26.075 212.775 26.245 214.805 ;
      RECT 26.855 212.775 27.025 214.805 ;
      RECT 27.635 212.775 27.805 214.805 ;
      RECT 28.415 212.775 28.585 214.805 ;
      RECT 29.195 212.775 29.365 214.805 ;
      RECT 29.975 212.775 30.145 214.805 ;
      RECT 43.760 213.580 43.930 213.910 ;
      RECT 44.540 213.580 44.710 213.910 ;
      RECT 45.320 213.580 45.490 213.910 ;
      RECT 46.100 213.580 46.270 213.910 ;
      RECT 46.880 213.580 47.050 213.910 ;
      RECT 47.660 213.580 47.830 213.910 ;
      RECT 48.440 213.580 48.610 213.910 ;
      RECT 49.220 213.580 49.390 213.910 ;
      RECT 50.000 213.580 50.170 213.910 ;
      RECT 44.070 214.230 44.400 214.400 ;
      RECT 44.850 214.230 45.180 214.400 ;
      RECT 45.630 214.230 45.960 214.400 ;
      RECT 46.410 214.230 46.740 214.400 ;
      RECT 47.190 214.230 47.520 214.400 ;
      RECT 47.970 214.230 48.300 214.400 ;
      RECT 48.750 214.230 49.080 214.400 ;
      RECT 49.530 214.230 49.860 214.400 ;
      RECT 19.365 215.025 19.695 215.195 ;
      RECT 20.145 215.025 20.475 215.195 ;
      RECT 20.925 215.025 21.255 215.195 ;
      RECT 21.705 215.025 22.035 215.195 ;
      RECT 22.485 215.025 22.815 215.195 ;
      RECT 23.265 215.025 23.595 215.195 ;
      RECT 24.045 215.025 24.375 215.195 ;
      RECT 24.825 215.025 25.155 215.195 ;
      RECT 25.605 215.025 25.935 215.195 ;
      RECT 26.385 215.025 26.715 215.195 ;
      RECT 27.165 215.025 27.495 215.195 ;
      RECT 27.945 215.025 28.275 215.195 ;
      RECT 28.725 215.025 29.055 215.195 ;
      RECT 29.505 215.025 29.835 215.195 ;
      RECT 44.070 216.240 44.400 216.410 ;
      RECT 44.850 216.240 45.180 216.410 ;
      RECT 45.630 216.240 45.960 216.410 ;
      RECT 46.410 216.240 46.740 216.410 ;
      RECT 47.190 216.240 47.520 216.410 ;
      RECT 47.970 216.240 48.300 216.410 ;
      RECT 48.750 216.240 49.080 216.410 ;
      RECT 49.530 216.240 49.860 216.410 ;
      RECT 43.760 216.730 43.930 217.060 ;
      RECT 44.540 216.730 44.710 217.060 ;
      RECT 45.320 216.730 45.490 217.060 ;
      RECT 46.100 216.730 46.270 217.060 ;
      RECT 46.880 216.730 47.050 217.060 ;
      RECT 47.660 216.730 47.830 217.060 ;
      RECT 48.440 216.730 48.610 217.060 ;
      RECT 49.220 216.730 49.390 217.060 ;
      RECT 50.000 216.730 50.170 217.060 ;
      RECT 65.930 218.415 66.100 218.745 ;
      RECT 70.210 218.415 70.380 218.745 ;
      RECT 66.290 219.025 70.020 219.195 ;
      RECT 16.770 219.945 32.090 220.285 ;
      RECT 41.915 219.945 52.015 220.285 ;
      RECT 62.075 219.945 74.235 220.285 ;
    LAYER met1 ;
      RECT 0.000 0.000 93.935 220.800 ;
    LAYER met2 ;
      RECT 0.000 0.000 93.935 220.800 ;
    LAYER met3 ;
      RECT 0.000 0.000 15.015 1.300 ;
      RECT 15.915 0.000 78.015 1.300 ;
      RECT 78.915 0.000 82.415 219.500 ;
      RECT 82.415 0.000 93.935 220.800 ;
      RECT 15.315 1.000 15.615 1.300 ;
      RECT 78.315 1.000 78.615 1.300 ;
      RECT 0.000 1.300 78.915 219.500 ;
      RECT 0.000 219.500 11.515 220.800 ;
      RECT 11.815 219.500 12.115 219.800 ;
      RECT 12.415 219.500 22.015 220.800 ;
      RECT 22.915 219.500 25.515 220.800 ;
      RECT 26.415 219.500 81.515 220.800 ;
      RECT 22.275 220.310 22.315 220.690 ;
      RECT 22.615 220.310 22.655 220.690 ;
      RECT 25.775 220.310 25.815 220.690 ;
      RECT 26.115 220.310 26.155 220.690 ;
      RECT 81.775 220.310 81.815 220.690 ;
      RECT 82.115 220.310 82.155 220.690 ;
    LAYER met4 ;
      RECT 0.000 0.000 93.935 87.750 ;
      RECT 0.615 87.750 0.915 88.050 ;
      RECT 1.300 87.750 93.935 146.750 ;
      RECT 0.000 88.650 1.300 145.850 ;
      RECT 1.000 146.150 1.300 146.450 ;
      RECT 0.000 146.750 93.935 169.650 ;
      RECT 0.000 169.650 92.635 170.550 ;
      RECT 92.635 169.950 92.935 170.250 ;
      RECT 0.000 170.550 93.935 220.800 ;
    LAYER met5 ;
      RECT 0.000 0.000 93.935 220.800 ;
  END
END comparator

END LIBRARY
