VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO comparator
  CLASS BLOCK ;
  FOREIGN comparator 0 0 ;
  ORIGIN 0 0 ;
  SIZE 93.935 BY 205.840 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 81.815 204.840 82.115 205.840 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 11.815 204.840 12.115 205.840 ;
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
        RECT 22.315 204.840 22.615 205.840 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.815 204.840 26.115 205.840 ;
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
      RECT 5.860 141.385 8.340 141.725 ;
      RECT 40.755 141.385 53.175 141.725 ;
      RECT 5.860 141.725 6.200 145.135 ;
      RECT 8.000 141.725 8.340 145.135 ;
      RECT 40.755 141.725 41.095 184.135 ;
      RECT 52.835 141.725 53.175 184.135 ;
      RECT 6.625 143.020 6.795 144.030 ;
      RECT 7.405 143.020 7.575 144.030 ;
      RECT 46.100 143.160 46.270 146.890 ;
      RECT 46.880 143.160 47.050 146.890 ;
      RECT 47.660 143.160 47.830 146.890 ;
      RECT 6.935 144.215 7.265 144.385 ;
      RECT 5.860 145.135 8.340 145.475 ;
      RECT 5.960 146.805 8.240 147.145 ;
      RECT 5.960 147.145 6.300 151.600 ;
      RECT 7.900 147.145 8.240 151.600 ;
      RECT 46.410 147.215 46.740 147.385 ;
      RECT 47.190 147.215 47.520 147.385 ;
      RECT 6.625 148.430 6.795 150.460 ;
      RECT 7.405 148.430 7.575 150.460 ;
      RECT 43.040 150.370 43.210 158.180 ;
      RECT 44.320 150.370 44.490 158.180 ;
      RECT 45.600 150.370 45.770 158.180 ;
      RECT 46.880 150.370 47.050 158.180 ;
      RECT 48.160 150.370 48.330 158.180 ;
      RECT 49.440 150.370 49.610 158.180 ;
      RECT 50.720 150.370 50.890 158.180 ;
      RECT 6.935 150.680 7.265 150.850 ;
      RECT 5.960 151.600 8.240 151.940 ;
      RECT 43.260 158.465 44.270 158.635 ;
      RECT 44.540 158.465 45.550 158.635 ;
      RECT 45.820 158.465 46.830 158.635 ;
      RECT 47.100 158.465 48.110 158.635 ;
      RECT 48.380 158.465 49.390 158.635 ;
      RECT 49.660 158.465 50.670 158.635 ;
      RECT 43.260 161.975 44.270 162.145 ;
      RECT 44.540 161.975 45.550 162.145 ;
      RECT 45.820 161.975 46.830 162.145 ;
      RECT 47.100 161.975 48.110 162.145 ;
      RECT 48.380 161.975 49.390 162.145 ;
      RECT 49.660 161.975 50.670 162.145 ;
      RECT 43.040 162.430 43.210 170.240 ;
      RECT 44.320 162.430 44.490 170.240 ;
      RECT 45.600 162.430 45.770 170.240 ;
      RECT 46.880 162.430 47.050 170.240 ;
      RECT 48.160 162.430 48.330 170.240 ;
      RECT 49.440 162.430 49.610 170.240 ;
      RECT 50.720 162.430 50.890 170.240 ;
      RECT 61.295 175.135 70.675 175.475 ;
      RECT 44.930 175.270 45.100 176.280 ;
      RECT 45.710 175.270 45.880 176.280 ;
      RECT 46.490 175.270 46.660 176.280 ;
      RECT 47.270 175.270 47.440 176.280 ;
      RECT 48.050 175.270 48.220 176.280 ;
      RECT 48.830 175.270 49.000 176.280 ;
      RECT 61.295 175.475 61.635 191.305 ;
      RECT 70.335 175.475 70.675 191.305 ;
      RECT 63.980 176.410 64.150 180.140 ;
      RECT 68.260 176.410 68.430 180.140 ;
      RECT 45.240 176.465 45.570 176.635 ;
      RECT 46.020 176.465 46.350 176.635 ;
      RECT 46.800 176.465 47.130 176.635 ;
      RECT 47.580 176.465 47.910 176.635 ;
      RECT 48.360 176.465 48.690 176.635 ;
      RECT 17.160 178.770 32.040 179.110 ;
      RECT 17.160 179.110 17.500 191.020 ;
      RECT 31.700 179.110 32.040 191.360 ;
      RECT 45.240 179.975 45.570 180.145 ;
      RECT 46.020 179.975 46.350 180.145 ;
      RECT 46.800 179.975 47.130 180.145 ;
      RECT 47.580 179.975 47.910 180.145 ;
      RECT 48.360 179.975 48.690 180.145 ;
      RECT 44.930 180.330 45.100 181.340 ;
      RECT 45.710 180.330 45.880 181.340 ;
      RECT 46.490 180.330 46.660 181.340 ;
      RECT 47.270 180.330 47.440 181.340 ;
      RECT 48.050 180.330 48.220 181.340 ;
      RECT 48.830 180.330 49.000 181.340 ;
      RECT 64.340 180.465 68.070 180.635 ;
      RECT 63.980 182.570 64.150 182.900 ;
      RECT 68.260 182.570 68.430 182.900 ;
      RECT 64.340 183.135 68.070 183.305 ;
      RECT 40.755 184.135 53.175 184.475 ;
      RECT 19.445 184.905 19.615 185.915 ;
      RECT 20.225 184.905 20.395 185.915 ;
      RECT 21.005 184.905 21.175 185.915 ;
      RECT 21.785 184.905 21.955 185.915 ;
      RECT 22.565 184.905 22.735 185.915 ;
      RECT 23.345 184.905 23.515 185.915 ;
      RECT 24.125 184.905 24.295 185.915 ;
      RECT 24.905 184.905 25.075 185.915 ;
      RECT 25.685 184.905 25.855 185.915 ;
      RECT 26.465 184.905 26.635 185.915 ;
      RECT 27.245 184.905 27.415 185.915 ;
      RECT 28.025 184.905 28.195 185.915 ;
      RECT 28.805 184.905 28.975 185.915 ;
      RECT 29.585 184.905 29.755 185.915 ;
      RECT 41.915 185.805 52.015 186.145 ;
      RECT 19.755 186.100 20.085 186.270 ;
      RECT 20.535 186.100 20.865 186.270 ;
      RECT 21.315 186.100 21.645 186.270 ;
      RECT 22.095 186.100 22.425 186.270 ;
      RECT 22.875 186.100 23.205 186.270 ;
      RECT 23.655 186.100 23.985 186.270 ;
      RECT 24.435 186.100 24.765 186.270 ;
      RECT 25.215 186.100 25.545 186.270 ;
      RECT 25.995 186.100 26.325 186.270 ;
      RECT 26.775 186.100 27.105 186.270 ;
      RECT 27.555 186.100 27.885 186.270 ;
      RECT 28.335 186.100 28.665 186.270 ;
      RECT 29.115 186.100 29.445 186.270 ;
      RECT 41.915 186.145 42.255 204.985 ;
      RECT 51.675 186.145 52.015 204.985 ;
      RECT 63.390 186.690 63.560 187.700 ;
      RECT 64.170 186.690 64.340 187.700 ;
      RECT 64.950 186.690 65.120 187.700 ;
      RECT 65.730 186.690 65.900 187.700 ;
      RECT 66.510 186.690 66.680 187.700 ;
      RECT 67.290 186.690 67.460 187.700 ;
      RECT 68.070 186.690 68.240 187.700 ;
      RECT 68.850 186.690 69.020 187.700 ;
      RECT 63.700 187.885 64.030 188.055 ;
      RECT 64.480 187.885 64.810 188.055 ;
      RECT 65.260 187.885 65.590 188.055 ;
      RECT 66.040 187.885 66.370 188.055 ;
      RECT 66.820 187.885 67.150 188.055 ;
      RECT 67.600 187.885 67.930 188.055 ;
      RECT 68.380 187.885 68.710 188.055 ;
      RECT 44.930 187.940 45.100 188.950 ;
      RECT 45.710 187.940 45.880 188.950 ;
      RECT 46.490 187.940 46.660 188.950 ;
      RECT 47.270 187.940 47.440 188.950 ;
      RECT 48.050 187.940 48.220 188.950 ;
      RECT 48.830 187.940 49.000 188.950 ;
      RECT 45.240 189.180 45.570 189.350 ;
      RECT 46.020 189.180 46.350 189.350 ;
      RECT 46.800 189.180 47.130 189.350 ;
      RECT 47.580 189.180 47.910 189.350 ;
      RECT 48.360 189.180 48.690 189.350 ;
      RECT 17.160 191.020 31.700 191.360 ;
      RECT 61.295 191.305 70.675 191.645 ;
      RECT 16.770 192.690 32.430 193.030 ;
      RECT 45.240 192.690 45.570 192.860 ;
      RECT 46.020 192.690 46.350 192.860 ;
      RECT 46.800 192.690 47.130 192.860 ;
      RECT 47.580 192.690 47.910 192.860 ;
      RECT 48.360 192.690 48.690 192.860 ;
      RECT 61.685 192.975 70.285 193.315 ;
      RECT 16.770 193.030 17.110 204.985 ;
      RECT 32.090 193.030 32.430 205.325 ;
      RECT 44.930 193.090 45.100 194.100 ;
      RECT 45.710 193.090 45.880 194.100 ;
      RECT 46.490 193.090 46.660 194.100 ;
      RECT 47.270 193.090 47.440 194.100 ;
      RECT 48.050 193.090 48.220 194.100 ;
      RECT 48.830 193.090 49.000 194.100 ;
      RECT 61.685 193.315 62.025 204.985 ;
      RECT 69.945 193.315 70.285 204.985 ;
      RECT 63.780 196.600 63.950 198.630 ;
      RECT 64.560 196.600 64.730 198.630 ;
      RECT 65.340 196.600 65.510 198.630 ;
      RECT 66.120 196.600 66.290 198.630 ;
      RECT 66.900 196.600 67.070 198.630 ;
      RECT 67.680 196.600 67.850 198.630 ;
      RECT 68.460 196.600 68.630 198.630 ;
      RECT 19.055 197.815 19.225 199.845 ;
      RECT 19.835 197.815 20.005 199.845 ;
      RECT 20.615 197.815 20.785 199.845 ;
      RECT 21.395 197.815 21.565 199.845 ;
      RECT 22.175 197.815 22.345 199.845 ;
      RECT 22.955 197.815 23.125 199.845 ;
      RECT 23.735 197.815 23.905 199.845 ;
      RECT 24.515 197.815 24.685 199.845 ;
      RECT 25.295 197.815 25.465 199.845 ;
      RECT 26.075 197.815 26.245 199.845 ;
      RECT 26.855 197.815 27.025 199.845 ;
      RECT 27.635 197.815 27.805 199.845 ;
      RECT 28.415 197.815 28.585 199.845 ;
      RECT 29.195 197.815 29.365 199.845 ;
      RECT 29.975 197.815 30.145 199.845 ;
      RECT 43.760 198.620 43.930 198.950 ;
      RECT 44.540 198.620 44.710 198.950 ;
      RECT 45.320 198.620 45.490 198.950 ;
      RECT 46.100 198.620 46.270 198.950 ;
      RECT 46.880 198.620 47.050 198.950 ;
      RECT 47.660 198.620 47.830 198.950 ;
      RECT 48.440 198.620 48.610 198.950 ;
      RECT 49.220 198.620 49.390 198.950 ;
      RECT 50.000 198.620 50.170 198.950 ;
      RECT 64.090 198.850 64.420 199.020 ;
      RECT 64.870 198.850 65.200 199.020 ;
      RECT 65.650 198.850 65.980 199.020 ;
      RECT 66.430 198.850 66.760 199.020 ;
      RECT 67.210 198.850 67.540 199.020 ;
      RECT 67.990 198.850 68.320 199.020 ;
      RECT 44.070 199.270 44.400 199.440 ;
      RECT 44.850 199.270 45.180 199.440 ;
      RECT 45.630 199.270 45.960 199.440 ;
      RECT 46.410 199.270 46.740 199.440 ;
      RECT 47.190 199.270 47.520 199.440 ;
      RECT 47.970 199.270 48.300 199.440 ;
      RECT 48.750 199.270 49.080 199.440 ;
      RECT 49.530 199.270 49.860 199.440 ;
      RECT 19.365 200.065 19.695 200.235 ;
      RECT 20.145 200.065 20.475 200.235 ;
      RECT 20.925 200.065 21.255 200.235 ;
      RECT 21.705 200.065 22.035 200.235 ;
      RECT 22.485 200.065 22.815 200.235 ;
      RECT 23.265 200.065 23.595 200.235 ;
      RECT 24.045 200.065 24.375 200.235 ;
      RECT 24.825 200.065 25.155 200.235 ;
      RECT 25.605 200.065 25.935 200.235 ;
      RECT 26.385 200.065 26.715 200.235 ;
      RECT 27.165 200.065 27.495 200.235 ;
      RECT 27.945 200.065 28.275 200.235 ;
      RECT 28.725 200.065 29.055 200.235 ;
      RECT 29.505 200.065 29.835 200.235 ;
      RECT 44.070 201.280 44.400 201.450 ;
      RECT 44.850 201.280 45.180 201.450 ;
      RECT 45.630 201.280 45.960 201.450 ;
      RECT 46.410 201.280 46.740 201.450 ;
      RECT 47.190 201.280 47.520 201.450 ;
      RECT 47.970 201.280 48.300 201.450 ;
      RECT 48.750 201.280 49.080 201.450 ;
      RECT 49.530 201.280 49.860 201.450 ;
      RECT 43.760 201.770 43.930 202.100 ;
      RECT 44.540 201.770 44.710 202.100 ;
      RECT 45.320 201.770 45.490 202.100 ;
      RECT 46.100 201.770 46.270 202.100 ;
      RECT 46.880 201.770 47.050 202.100 ;
      RECT 47.660 201.770 47.830 202.100 ;
      RECT 48.440 201.770 48.610 202.100 ;
      RECT 49.220 201.770 49.390 202.100 ;
      RECT 50.000 201.770 50.170 202.100 ;
      RECT 63.980 203.455 64.150 203.785 ;
      RECT 68.260 203.455 68.430 203.785 ;
      RECT 64.340 204.065 68.070 204.235 ;
      RECT 16.770 204.985 32.090 205.325 ;
      RECT 41.915 204.985 52.015 205.325 ;
      RECT 61.685 204.985 70.285 205.325 ;
    LAYER met1 ;
      RECT 0.000 0.000 93.935 205.840 ;
    LAYER met2 ;
      RECT 0.000 0.000 93.935 205.840 ;
    LAYER met3 ;
      RECT 0.000 0.000 15.015 1.300 ;
      RECT 15.915 0.000 78.015 1.300 ;
      RECT 78.915 0.000 82.415 204.540 ;
      RECT 82.415 0.000 93.935 205.840 ;
      RECT 15.315 1.000 15.615 1.300 ;
      RECT 78.315 1.000 78.615 1.300 ;
      RECT 0.000 1.300 78.915 204.540 ;
      RECT 0.000 204.540 11.515 205.840 ;
      RECT 11.815 204.540 12.115 204.840 ;
      RECT 12.415 204.540 22.015 205.840 ;
      RECT 22.915 204.540 25.515 205.840 ;
      RECT 26.415 204.540 81.515 205.840 ;
      RECT 22.275 204.910 22.315 205.290 ;
      RECT 22.615 204.910 22.655 205.290 ;
      RECT 25.775 204.910 25.815 205.290 ;
      RECT 26.115 204.910 26.155 205.290 ;
      RECT 81.775 204.910 81.815 205.290 ;
      RECT 82.115 204.910 82.155 205.290 ;
    LAYER met4 ;
      RECT 0.000 0.000 93.935 87.750 ;
      RECT 0.615 87.750 0.915 88.050 ;
      RECT 1.300 87.750 93.935 146.750 ;
      RECT 0.000 88.650 1.300 145.850 ;
      RECT 0.615 146.450 0.915 146.750 ;
      RECT 0.000 146.750 93.935 169.650 ;
      RECT 0.000 169.650 92.635 170.550 ;
      RECT 93.000 169.935 93.330 169.950 ;
      RECT 93.000 170.250 93.330 170.265 ;
      RECT 0.000 170.550 93.935 205.840 ;
    LAYER met5 ;
      RECT 0.000 0.000 93.935 205.840 ;
  END
END comparator

END LIBRARY
