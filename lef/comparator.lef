VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO comparator
  CLASS BLOCK ;
  FOREIGN comparator 0 0 ;
  ORIGIN 0 0 ;
  SIZE 93.935 BY 206.340 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 81.815 205.340 82.115 206.340 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 11.815 205.340 12.115 206.340 ;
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
        RECT 22.315 205.340 22.615 206.340 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.815 205.340 26.115 206.340 ;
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
      RECT 5.990 141.385 8.470 141.725 ;
      RECT 40.505 141.385 53.425 141.725 ;
      RECT 5.990 141.725 6.330 145.135 ;
      RECT 8.130 141.725 8.470 145.135 ;
      RECT 40.505 141.725 40.845 184.135 ;
      RECT 53.085 141.725 53.425 184.135 ;
      RECT 6.755 143.020 6.925 144.030 ;
      RECT 7.535 143.020 7.705 144.030 ;
      RECT 46.100 143.160 46.270 146.890 ;
      RECT 46.880 143.160 47.050 146.890 ;
      RECT 47.660 143.160 47.830 146.890 ;
      RECT 7.065 144.215 7.395 144.385 ;
      RECT 5.990 145.135 8.470 145.475 ;
      RECT 6.090 146.805 8.370 147.145 ;
      RECT 6.090 147.145 6.430 151.600 ;
      RECT 8.030 147.145 8.370 151.600 ;
      RECT 46.410 147.215 46.740 147.385 ;
      RECT 47.190 147.215 47.520 147.385 ;
      RECT 6.755 148.430 6.925 150.460 ;
      RECT 7.535 148.430 7.705 150.460 ;
      RECT 43.040 150.370 43.210 158.180 ;
      RECT 44.320 150.370 44.490 158.180 ;
      RECT 45.600 150.370 45.770 158.180 ;
      RECT 46.880 150.370 47.050 158.180 ;
      RECT 48.160 150.370 48.330 158.180 ;
      RECT 49.440 150.370 49.610 158.180 ;
      RECT 50.720 150.370 50.890 158.180 ;
      RECT 7.065 150.680 7.395 150.850 ;
      RECT 6.090 151.600 8.370 151.940 ;
      RECT 43.260 158.465 44.270 158.635 ;
      RECT 44.540 158.465 45.550 158.635 ;
      RECT 45.820 158.465 46.830 158.635 ;
      RECT 47.100 158.465 48.110 158.635 ;
      RECT 48.380 158.465 49.390 158.635 ;
      RECT 49.660 158.465 50.670 158.635 ;
      RECT 43.040 162.620 43.210 170.430 ;
      RECT 44.320 162.620 44.490 170.430 ;
      RECT 45.600 162.620 45.770 170.430 ;
      RECT 46.880 162.620 47.050 170.430 ;
      RECT 48.160 162.620 48.330 170.430 ;
      RECT 49.440 162.620 49.610 170.430 ;
      RECT 50.720 162.620 50.890 170.430 ;
      RECT 43.260 170.715 44.270 170.885 ;
      RECT 44.540 170.715 45.550 170.885 ;
      RECT 45.820 170.715 46.830 170.885 ;
      RECT 47.100 170.715 48.110 170.885 ;
      RECT 48.380 170.715 49.390 170.885 ;
      RECT 49.660 170.715 50.670 170.885 ;
      RECT 44.930 175.270 45.100 176.280 ;
      RECT 45.710 175.270 45.880 176.280 ;
      RECT 46.490 175.270 46.660 176.280 ;
      RECT 47.270 175.270 47.440 176.280 ;
      RECT 48.050 175.270 48.220 176.280 ;
      RECT 48.830 175.270 49.000 176.280 ;
      RECT 61.545 175.635 70.925 175.975 ;
      RECT 61.545 175.975 61.885 191.805 ;
      RECT 70.585 175.975 70.925 191.805 ;
      RECT 45.240 176.465 45.570 176.635 ;
      RECT 46.020 176.465 46.350 176.635 ;
      RECT 46.800 176.465 47.130 176.635 ;
      RECT 47.580 176.465 47.910 176.635 ;
      RECT 48.360 176.465 48.690 176.635 ;
      RECT 64.230 176.910 64.400 180.640 ;
      RECT 68.510 176.910 68.680 180.640 ;
      RECT 17.290 179.270 31.790 179.610 ;
      RECT 17.290 179.610 17.630 191.520 ;
      RECT 31.450 179.610 31.790 191.860 ;
      RECT 64.590 180.965 68.320 181.135 ;
      RECT 44.930 181.020 45.100 182.030 ;
      RECT 45.710 181.020 45.880 182.030 ;
      RECT 46.490 181.020 46.660 182.030 ;
      RECT 47.270 181.020 47.440 182.030 ;
      RECT 48.050 181.020 48.220 182.030 ;
      RECT 48.830 181.020 49.000 182.030 ;
      RECT 45.240 182.215 45.570 182.385 ;
      RECT 46.020 182.215 46.350 182.385 ;
      RECT 46.800 182.215 47.130 182.385 ;
      RECT 47.580 182.215 47.910 182.385 ;
      RECT 48.360 182.215 48.690 182.385 ;
      RECT 64.230 183.070 64.400 183.400 ;
      RECT 68.510 183.070 68.680 183.400 ;
      RECT 64.590 183.635 68.320 183.805 ;
      RECT 40.505 184.135 53.425 184.475 ;
      RECT 19.385 185.405 19.555 186.415 ;
      RECT 20.165 185.405 20.335 186.415 ;
      RECT 20.945 185.405 21.115 186.415 ;
      RECT 21.725 185.405 21.895 186.415 ;
      RECT 22.505 185.405 22.675 186.415 ;
      RECT 23.285 185.405 23.455 186.415 ;
      RECT 24.065 185.405 24.235 186.415 ;
      RECT 24.845 185.405 25.015 186.415 ;
      RECT 25.625 185.405 25.795 186.415 ;
      RECT 26.405 185.405 26.575 186.415 ;
      RECT 27.185 185.405 27.355 186.415 ;
      RECT 27.965 185.405 28.135 186.415 ;
      RECT 28.745 185.405 28.915 186.415 ;
      RECT 29.525 185.405 29.695 186.415 ;
      RECT 41.665 185.805 52.265 186.145 ;
      RECT 41.665 186.145 42.005 205.485 ;
      RECT 51.925 186.145 52.265 205.485 ;
      RECT 19.695 186.600 20.025 186.770 ;
      RECT 20.475 186.600 20.805 186.770 ;
      RECT 21.255 186.600 21.585 186.770 ;
      RECT 22.035 186.600 22.365 186.770 ;
      RECT 22.815 186.600 23.145 186.770 ;
      RECT 23.595 186.600 23.925 186.770 ;
      RECT 24.375 186.600 24.705 186.770 ;
      RECT 25.155 186.600 25.485 186.770 ;
      RECT 25.935 186.600 26.265 186.770 ;
      RECT 26.715 186.600 27.045 186.770 ;
      RECT 27.495 186.600 27.825 186.770 ;
      RECT 28.275 186.600 28.605 186.770 ;
      RECT 29.055 186.600 29.385 186.770 ;
      RECT 63.640 187.190 63.810 188.200 ;
      RECT 64.420 187.190 64.590 188.200 ;
      RECT 65.200 187.190 65.370 188.200 ;
      RECT 65.980 187.190 66.150 188.200 ;
      RECT 66.760 187.190 66.930 188.200 ;
      RECT 67.540 187.190 67.710 188.200 ;
      RECT 68.320 187.190 68.490 188.200 ;
      RECT 69.100 187.190 69.270 188.200 ;
      RECT 44.930 187.940 45.100 188.950 ;
      RECT 45.710 187.940 45.880 188.950 ;
      RECT 46.490 187.940 46.660 188.950 ;
      RECT 47.270 187.940 47.440 188.950 ;
      RECT 48.050 187.940 48.220 188.950 ;
      RECT 48.830 187.940 49.000 188.950 ;
      RECT 63.950 188.385 64.280 188.555 ;
      RECT 64.730 188.385 65.060 188.555 ;
      RECT 65.510 188.385 65.840 188.555 ;
      RECT 66.290 188.385 66.620 188.555 ;
      RECT 67.070 188.385 67.400 188.555 ;
      RECT 67.850 188.385 68.180 188.555 ;
      RECT 68.630 188.385 68.960 188.555 ;
      RECT 45.240 189.180 45.570 189.350 ;
      RECT 46.020 189.180 46.350 189.350 ;
      RECT 46.800 189.180 47.130 189.350 ;
      RECT 47.580 189.180 47.910 189.350 ;
      RECT 48.360 189.180 48.690 189.350 ;
      RECT 17.290 191.520 31.450 191.860 ;
      RECT 61.545 191.805 70.925 192.145 ;
      RECT 44.930 192.735 45.100 193.745 ;
      RECT 45.710 192.735 45.880 193.745 ;
      RECT 46.490 192.735 46.660 193.745 ;
      RECT 47.270 192.735 47.440 193.745 ;
      RECT 48.050 192.735 48.220 193.745 ;
      RECT 48.830 192.735 49.000 193.745 ;
      RECT 16.900 193.190 32.180 193.530 ;
      RECT 61.935 193.475 70.535 193.815 ;
      RECT 16.900 193.530 17.240 205.485 ;
      RECT 31.840 193.530 32.180 205.825 ;
      RECT 61.935 193.815 62.275 205.485 ;
      RECT 70.195 193.815 70.535 205.485 ;
      RECT 45.240 193.975 45.570 194.145 ;
      RECT 46.020 193.975 46.350 194.145 ;
      RECT 46.800 193.975 47.130 194.145 ;
      RECT 47.580 193.975 47.910 194.145 ;
      RECT 48.360 193.975 48.690 194.145 ;
      RECT 64.030 197.100 64.200 199.130 ;
      RECT 64.810 197.100 64.980 199.130 ;
      RECT 65.590 197.100 65.760 199.130 ;
      RECT 66.370 197.100 66.540 199.130 ;
      RECT 67.150 197.100 67.320 199.130 ;
      RECT 67.930 197.100 68.100 199.130 ;
      RECT 68.710 197.100 68.880 199.130 ;
      RECT 18.995 198.315 19.165 200.345 ;
      RECT 19.775 198.315 19.945 200.345 ;
      RECT 20.555 198.315 20.725 200.345 ;
      RECT 21.335 198.315 21.505 200.345 ;
      RECT 22.115 198.315 22.285 200.345 ;
      RECT 22.895 198.315 23.065 200.345 ;
      RECT 23.675 198.315 23.845 200.345 ;
      RECT 24.455 198.315 24.625 200.345 ;
      RECT 25.235 198.315 25.405 200.345 ;
      RECT 26.015 198.315 26.185 200.345 ;
      RECT 26.795 198.315 26.965 200.345 ;
      RECT 27.575 198.315 27.745 200.345 ;
      RECT 28.355 198.315 28.525 200.345 ;
      RECT 29.135 198.315 29.305 200.345 ;
      RECT 29.915 198.315 30.085 200.345 ;
      RECT 43.760 198.620 43.930 198.950 ;
      RECT 44.540 198.620 44.710 198.950 ;
      RECT 45.320 198.620 45.490 198.950 ;
      RECT 46.100 198.620 46.270 198.950 ;
      RECT 46.880 198.620 47.050 198.950 ;
      RECT 47.660 198.620 47.830 198.950 ;
      RECT 48.440 198.620 48.610 198.950 ;
      RECT 49.220 198.620 49.390 198.950 ;
      RECT 50.000 198.620 50.170 198.950 ;
      RECT 44.070 199.270 44.400 199.440 ;
      RECT 44.850 199.270 45.180 199.440 ;
      RECT 45.630 199.270 45.960 199.440 ;
      RECT 46.410 199.270 46.740 199.440 ;
      RECT 47.190 199.270 47.520 199.440 ;
      RECT 47.970 199.270 48.300 199.440 ;
      RECT 48.750 199.270 49.080 199.440 ;
      RECT 49.530 199.270 49.860 199.440 ;
      RECT 64.340 199.350 64.670 199.520 ;
      RECT 65.120 199.350 65.450 199.520 ;
      RECT 65.900 199.350 66.230 199.520 ;
      RECT 66.680 199.350 67.010 199.520 ;
      RECT 67.460 199.350 67.790 199.520 ;
      RECT 68.240 199.350 68.570 199.520 ;
      RECT 19.305 200.565 19.635 200.735 ;
      RECT 20.085 200.565 20.415 200.735 ;
      RECT 20.865 200.565 21.195 200.735 ;
      RECT 21.645 200.565 21.975 200.735 ;
      RECT 22.425 200.565 22.755 200.735 ;
      RECT 23.205 200.565 23.535 200.735 ;
      RECT 23.985 200.565 24.315 200.735 ;
      RECT 24.765 200.565 25.095 200.735 ;
      RECT 25.545 200.565 25.875 200.735 ;
      RECT 26.325 200.565 26.655 200.735 ;
      RECT 27.105 200.565 27.435 200.735 ;
      RECT 27.885 200.565 28.215 200.735 ;
      RECT 28.665 200.565 28.995 200.735 ;
      RECT 29.445 200.565 29.775 200.735 ;
      RECT 43.760 203.415 43.930 203.745 ;
      RECT 44.540 203.415 44.710 203.745 ;
      RECT 45.320 203.415 45.490 203.745 ;
      RECT 46.100 203.415 46.270 203.745 ;
      RECT 46.880 203.415 47.050 203.745 ;
      RECT 47.660 203.415 47.830 203.745 ;
      RECT 48.440 203.415 48.610 203.745 ;
      RECT 49.220 203.415 49.390 203.745 ;
      RECT 50.000 203.415 50.170 203.745 ;
      RECT 64.230 203.955 64.400 204.285 ;
      RECT 68.510 203.955 68.680 204.285 ;
      RECT 44.070 204.065 44.400 204.235 ;
      RECT 44.850 204.065 45.180 204.235 ;
      RECT 45.630 204.065 45.960 204.235 ;
      RECT 46.410 204.065 46.740 204.235 ;
      RECT 47.190 204.065 47.520 204.235 ;
      RECT 47.970 204.065 48.300 204.235 ;
      RECT 48.750 204.065 49.080 204.235 ;
      RECT 49.530 204.065 49.860 204.235 ;
      RECT 64.590 204.565 68.320 204.735 ;
      RECT 16.900 205.485 31.840 205.825 ;
      RECT 41.665 205.485 52.265 205.825 ;
      RECT 61.935 205.485 70.535 205.825 ;
    LAYER met1 ;
      RECT 0.000 0.000 93.935 206.340 ;
    LAYER met2 ;
      RECT 0.000 0.000 93.935 206.340 ;
    LAYER met3 ;
      RECT 0.000 0.000 15.015 1.300 ;
      RECT 15.915 0.000 78.015 1.300 ;
      RECT 78.915 0.000 82.415 205.040 ;
      RECT 82.415 0.000 93.935 206.340 ;
      RECT 15.315 1.000 15.615 1.300 ;
      RECT 78.315 1.000 78.615 1.300 ;
      RECT 0.000 1.300 78.915 205.040 ;
      RECT 0.000 205.040 11.515 206.340 ;
      RECT 11.815 205.040 12.115 205.340 ;
      RECT 12.415 205.040 22.015 206.340 ;
      RECT 22.915 205.040 25.515 206.340 ;
      RECT 25.775 205.040 26.155 205.290 ;
      RECT 26.415 205.040 81.515 206.340 ;
      RECT 25.815 205.290 26.115 205.340 ;
      RECT 22.275 205.610 22.315 205.990 ;
      RECT 22.615 205.610 22.655 205.990 ;
      RECT 81.775 205.610 81.815 205.990 ;
      RECT 82.115 205.610 82.155 205.990 ;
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
      RECT 0.000 170.550 93.935 206.340 ;
    LAYER met5 ;
      RECT 0.000 0.000 93.935 206.340 ;
  END
END comparator

END LIBRARY
