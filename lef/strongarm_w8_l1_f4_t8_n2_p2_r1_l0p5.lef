VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO strongarm_w8_l1_f4_t8_n2_p2_r1_l0p5
  CLASS BLOCK ;
  FOREIGN strongarm_w8_l1_f4_t8_n2_p2_r1_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.040 BY 64.765 ;
  PIN ia
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.450 17.820 8.600 18.140 ;
        RECT 1.450 19.820 7.320 20.140 ;
    END
  END ia
  PIN ib
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.720 18.320 11.590 18.640 ;
        RECT 4.440 20.320 11.590 20.640 ;
    END
  END ib
  PIN clk
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.970 6.570 7.070 6.890 ;
        RECT 4.410 59.125 8.630 59.445 ;
    END
  END clk
  PIN oa
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.890 33.070 6.290 33.390 ;
        RECT 1.890 35.820 7.460 36.140 ;
        RECT 1.890 37.820 5.900 38.140 ;
        RECT 1.890 41.570 7.070 41.890 ;
        RECT 2.610 46.240 6.290 46.560 ;
        RECT 2.610 48.535 7.460 48.855 ;
        RECT 2.610 50.535 5.900 50.855 ;
        RECT 2.610 53.830 7.070 54.150 ;
        RECT 4.800 56.330 10.870 56.650 ;
        RECT 5.580 62.420 10.870 62.740 ;
    END
  END oa
  PIN ob
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.750 32.570 11.150 32.890 ;
        RECT 5.580 36.320 11.150 36.640 ;
        RECT 7.140 38.320 11.150 38.640 ;
        RECT 5.970 41.070 11.150 41.390 ;
        RECT 6.750 45.740 10.430 46.060 ;
        RECT 5.580 49.035 10.430 49.355 ;
        RECT 7.140 51.035 10.430 51.355 ;
        RECT 5.970 53.330 10.430 53.650 ;
        RECT 5.580 55.830 10.430 56.150 ;
        RECT 4.800 61.920 10.430 62.240 ;
    END
  END ob
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.470 44.730 11.570 45.070 ;
        RECT 1.470 45.070 1.810 63.910 ;
        RECT 11.230 45.070 11.570 63.910 ;
        RECT 1.470 63.910 11.570 64.250 ;
      LAYER met2 ;
        RECT 1.480 45.240 11.560 45.560 ;
        RECT 1.480 49.535 11.560 49.855 ;
        RECT 1.480 50.035 11.560 50.355 ;
        RECT 1.480 54.330 11.560 54.650 ;
        RECT 1.480 54.830 11.560 55.150 ;
        RECT 1.480 58.625 11.560 58.945 ;
        RECT 1.480 59.625 11.560 59.945 ;
        RECT 1.480 63.420 11.560 63.740 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.310 0.310 12.730 0.650 ;
        RECT 0.310 0.650 0.650 43.060 ;
        RECT 12.390 0.650 12.730 43.060 ;
        RECT 0.310 43.060 12.730 43.400 ;
      LAYER met2 ;
        RECT 0.320 0.820 12.720 1.140 ;
        RECT 0.320 7.070 12.720 7.390 ;
        RECT 0.320 18.820 12.720 19.140 ;
        RECT 0.320 19.320 12.720 19.640 ;
        RECT 0.320 31.070 12.720 31.390 ;
        RECT 0.320 31.570 12.720 31.890 ;
        RECT 0.320 36.820 12.720 37.140 ;
        RECT 0.320 37.320 12.720 37.640 ;
        RECT 0.320 42.570 12.720 42.890 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.310 0.310 12.730 0.650 ;
      RECT 0.310 0.650 0.650 43.060 ;
      RECT 12.390 0.650 12.730 43.060 ;
      RECT 5.655 2.085 5.825 5.815 ;
      RECT 6.435 2.085 6.605 5.815 ;
      RECT 7.215 2.085 7.385 5.815 ;
      RECT 5.965 6.140 6.295 6.310 ;
      RECT 6.745 6.140 7.075 6.310 ;
      RECT 2.595 9.295 2.765 17.105 ;
      RECT 3.875 9.295 4.045 17.105 ;
      RECT 5.155 9.295 5.325 17.105 ;
      RECT 6.435 9.295 6.605 17.105 ;
      RECT 7.715 9.295 7.885 17.105 ;
      RECT 8.995 9.295 9.165 17.105 ;
      RECT 10.275 9.295 10.445 17.105 ;
      RECT 2.815 17.390 3.825 17.560 ;
      RECT 4.095 17.390 5.105 17.560 ;
      RECT 5.375 17.390 6.385 17.560 ;
      RECT 6.655 17.390 7.665 17.560 ;
      RECT 7.935 17.390 8.945 17.560 ;
      RECT 9.215 17.390 10.225 17.560 ;
      RECT 2.815 20.900 3.825 21.070 ;
      RECT 4.095 20.900 5.105 21.070 ;
      RECT 5.375 20.900 6.385 21.070 ;
      RECT 6.655 20.900 7.665 21.070 ;
      RECT 7.935 20.900 8.945 21.070 ;
      RECT 9.215 20.900 10.225 21.070 ;
      RECT 2.595 21.355 2.765 29.165 ;
      RECT 3.875 21.355 4.045 29.165 ;
      RECT 5.155 21.355 5.325 29.165 ;
      RECT 6.435 21.355 6.605 29.165 ;
      RECT 7.715 21.355 7.885 29.165 ;
      RECT 8.995 21.355 9.165 29.165 ;
      RECT 10.275 21.355 10.445 29.165 ;
      RECT 4.485 34.195 4.655 35.205 ;
      RECT 5.265 34.195 5.435 35.205 ;
      RECT 6.045 34.195 6.215 35.205 ;
      RECT 6.825 34.195 6.995 35.205 ;
      RECT 7.605 34.195 7.775 35.205 ;
      RECT 8.385 34.195 8.555 35.205 ;
      RECT 4.795 35.390 5.125 35.560 ;
      RECT 5.575 35.390 5.905 35.560 ;
      RECT 6.355 35.390 6.685 35.560 ;
      RECT 7.135 35.390 7.465 35.560 ;
      RECT 7.915 35.390 8.245 35.560 ;
      RECT 4.795 38.900 5.125 39.070 ;
      RECT 5.575 38.900 5.905 39.070 ;
      RECT 6.355 38.900 6.685 39.070 ;
      RECT 7.135 38.900 7.465 39.070 ;
      RECT 7.915 38.900 8.245 39.070 ;
      RECT 4.485 39.255 4.655 40.265 ;
      RECT 5.265 39.255 5.435 40.265 ;
      RECT 6.045 39.255 6.215 40.265 ;
      RECT 6.825 39.255 6.995 40.265 ;
      RECT 7.605 39.255 7.775 40.265 ;
      RECT 8.385 39.255 8.555 40.265 ;
      RECT 0.310 43.060 12.730 43.400 ;
      RECT 1.470 44.730 11.570 45.070 ;
      RECT 1.470 45.070 1.810 63.910 ;
      RECT 11.230 45.070 11.570 63.910 ;
      RECT 4.485 46.865 4.655 47.875 ;
      RECT 5.265 46.865 5.435 47.875 ;
      RECT 6.045 46.865 6.215 47.875 ;
      RECT 6.825 46.865 6.995 47.875 ;
      RECT 7.605 46.865 7.775 47.875 ;
      RECT 8.385 46.865 8.555 47.875 ;
      RECT 4.795 48.105 5.125 48.275 ;
      RECT 5.575 48.105 5.905 48.275 ;
      RECT 6.355 48.105 6.685 48.275 ;
      RECT 7.135 48.105 7.465 48.275 ;
      RECT 7.915 48.105 8.245 48.275 ;
      RECT 4.795 51.615 5.125 51.785 ;
      RECT 5.575 51.615 5.905 51.785 ;
      RECT 6.355 51.615 6.685 51.785 ;
      RECT 7.135 51.615 7.465 51.785 ;
      RECT 7.915 51.615 8.245 51.785 ;
      RECT 4.485 52.015 4.655 53.025 ;
      RECT 5.265 52.015 5.435 53.025 ;
      RECT 6.045 52.015 6.215 53.025 ;
      RECT 6.825 52.015 6.995 53.025 ;
      RECT 7.605 52.015 7.775 53.025 ;
      RECT 8.385 52.015 8.555 53.025 ;
      RECT 3.315 57.545 3.485 57.875 ;
      RECT 4.095 57.545 4.265 57.875 ;
      RECT 4.875 57.545 5.045 57.875 ;
      RECT 5.655 57.545 5.825 57.875 ;
      RECT 6.435 57.545 6.605 57.875 ;
      RECT 7.215 57.545 7.385 57.875 ;
      RECT 7.995 57.545 8.165 57.875 ;
      RECT 8.775 57.545 8.945 57.875 ;
      RECT 9.555 57.545 9.725 57.875 ;
      RECT 3.625 58.195 3.955 58.365 ;
      RECT 4.405 58.195 4.735 58.365 ;
      RECT 5.185 58.195 5.515 58.365 ;
      RECT 5.965 58.195 6.295 58.365 ;
      RECT 6.745 58.195 7.075 58.365 ;
      RECT 7.525 58.195 7.855 58.365 ;
      RECT 8.305 58.195 8.635 58.365 ;
      RECT 9.085 58.195 9.415 58.365 ;
      RECT 3.625 60.205 3.955 60.375 ;
      RECT 4.405 60.205 4.735 60.375 ;
      RECT 5.185 60.205 5.515 60.375 ;
      RECT 5.965 60.205 6.295 60.375 ;
      RECT 6.745 60.205 7.075 60.375 ;
      RECT 7.525 60.205 7.855 60.375 ;
      RECT 8.305 60.205 8.635 60.375 ;
      RECT 9.085 60.205 9.415 60.375 ;
      RECT 3.315 60.695 3.485 61.025 ;
      RECT 4.095 60.695 4.265 61.025 ;
      RECT 4.875 60.695 5.045 61.025 ;
      RECT 5.655 60.695 5.825 61.025 ;
      RECT 6.435 60.695 6.605 61.025 ;
      RECT 7.215 60.695 7.385 61.025 ;
      RECT 7.995 60.695 8.165 61.025 ;
      RECT 8.775 60.695 8.945 61.025 ;
      RECT 9.555 60.695 9.725 61.025 ;
      RECT 1.470 63.910 11.570 64.250 ;
    LAYER met1 ;
      RECT 5.610 0.820 5.870 5.715 ;
      RECT 7.170 0.820 7.430 5.715 ;
      RECT 1.920 1.320 2.180 30.890 ;
      RECT 6.390 1.320 6.650 5.715 ;
      RECT 10.860 1.320 11.120 30.890 ;
      RECT 6.000 6.080 6.260 6.890 ;
      RECT 6.780 6.080 7.040 6.890 ;
      RECT 2.550 7.070 2.810 16.945 ;
      RECT 10.230 7.070 10.490 16.945 ;
      RECT 5.110 7.570 5.370 16.945 ;
      RECT 7.670 7.570 7.930 16.945 ;
      RECT 6.390 8.070 6.650 16.945 ;
      RECT 11.740 8.070 12.000 40.890 ;
      RECT 1.040 8.570 1.300 42.390 ;
      RECT 3.830 8.570 4.090 16.945 ;
      RECT 8.950 8.570 9.210 16.945 ;
      RECT 3.025 17.330 3.615 17.620 ;
      RECT 4.305 17.330 4.895 17.620 ;
      RECT 5.585 17.330 6.175 17.620 ;
      RECT 6.865 17.330 7.455 17.620 ;
      RECT 8.145 17.330 8.735 17.620 ;
      RECT 9.425 17.330 10.015 17.620 ;
      RECT 3.190 17.620 3.450 19.140 ;
      RECT 4.470 17.620 4.730 18.140 ;
      RECT 5.750 17.620 6.010 18.640 ;
      RECT 7.030 17.620 7.290 18.640 ;
      RECT 8.310 17.620 8.570 18.140 ;
      RECT 9.590 17.620 9.850 19.140 ;
      RECT 1.480 17.820 1.740 20.140 ;
      RECT 11.300 18.320 11.560 20.640 ;
      RECT 3.190 19.320 3.450 20.840 ;
      RECT 9.590 19.320 9.850 20.840 ;
      RECT 5.750 19.820 6.010 20.840 ;
      RECT 7.030 19.820 7.290 20.840 ;
      RECT 4.470 20.320 4.730 20.840 ;
      RECT 8.310 20.320 8.570 20.840 ;
      RECT 3.025 20.840 3.615 21.130 ;
      RECT 4.305 20.840 4.895 21.130 ;
      RECT 5.585 20.840 6.175 21.130 ;
      RECT 6.865 20.840 7.455 21.130 ;
      RECT 8.145 20.840 8.735 21.130 ;
      RECT 9.425 20.840 10.015 21.130 ;
      RECT 2.550 21.515 2.810 31.390 ;
      RECT 3.830 21.515 4.090 29.890 ;
      RECT 5.110 21.515 5.370 30.890 ;
      RECT 6.390 21.515 6.650 30.390 ;
      RECT 7.670 21.515 7.930 30.890 ;
      RECT 8.950 21.515 9.210 29.890 ;
      RECT 10.230 21.515 10.490 31.390 ;
      RECT 4.440 31.570 4.700 35.025 ;
      RECT 8.340 31.570 8.600 35.025 ;
      RECT 7.560 32.070 7.820 35.025 ;
      RECT 6.780 32.570 7.040 35.025 ;
      RECT 10.860 32.570 11.120 41.390 ;
      RECT 1.920 33.070 2.180 41.890 ;
      RECT 6.000 33.070 6.260 35.025 ;
      RECT 5.220 33.570 5.480 35.025 ;
      RECT 4.830 35.330 5.090 37.140 ;
      RECT 5.610 35.330 5.870 36.640 ;
      RECT 6.390 35.330 6.650 37.140 ;
      RECT 7.170 35.330 7.430 36.140 ;
      RECT 7.950 35.330 8.210 37.140 ;
      RECT 4.830 37.320 5.090 39.130 ;
      RECT 6.390 37.320 6.650 39.130 ;
      RECT 7.950 37.320 8.210 39.130 ;
      RECT 5.610 37.820 5.870 39.130 ;
      RECT 7.170 38.320 7.430 39.130 ;
      RECT 4.440 39.435 4.700 42.890 ;
      RECT 5.220 39.435 5.480 40.890 ;
      RECT 6.000 39.435 6.260 41.390 ;
      RECT 6.780 39.435 7.040 41.890 ;
      RECT 7.560 39.435 7.820 42.390 ;
      RECT 8.340 39.435 8.600 42.890 ;
      RECT 4.440 45.240 4.700 47.695 ;
      RECT 5.220 45.240 5.480 47.695 ;
      RECT 7.560 45.240 7.820 47.695 ;
      RECT 8.340 45.240 8.600 47.695 ;
      RECT 6.780 45.740 7.040 47.695 ;
      RECT 10.140 45.740 10.400 53.650 ;
      RECT 2.640 46.240 2.900 54.150 ;
      RECT 6.000 46.240 6.260 47.695 ;
      RECT 4.830 48.045 5.090 49.855 ;
      RECT 5.610 48.045 5.870 49.355 ;
      RECT 6.390 48.045 6.650 49.855 ;
      RECT 7.170 48.045 7.430 48.855 ;
      RECT 7.950 48.045 8.210 49.855 ;
      RECT 4.830 50.035 5.090 51.845 ;
      RECT 6.390 50.035 6.650 51.845 ;
      RECT 7.950 50.035 8.210 51.845 ;
      RECT 5.610 50.535 5.870 51.845 ;
      RECT 7.170 51.035 7.430 51.845 ;
      RECT 4.440 52.195 4.700 54.650 ;
      RECT 5.220 52.195 5.480 54.650 ;
      RECT 6.000 52.195 6.260 53.650 ;
      RECT 6.780 52.195 7.040 54.150 ;
      RECT 7.560 52.195 7.820 54.650 ;
      RECT 8.340 52.195 8.600 54.650 ;
      RECT 3.270 54.830 3.530 57.855 ;
      RECT 4.050 54.830 4.310 57.855 ;
      RECT 6.390 54.830 6.650 57.855 ;
      RECT 8.730 54.830 8.990 57.855 ;
      RECT 9.510 54.830 9.770 57.855 ;
      RECT 2.200 55.330 2.460 61.740 ;
      RECT 7.950 55.330 8.210 57.855 ;
      RECT 5.610 55.830 5.870 57.855 ;
      RECT 10.140 55.830 10.400 62.240 ;
      RECT 4.830 56.330 5.090 57.855 ;
      RECT 10.580 56.330 10.840 62.740 ;
      RECT 2.640 56.830 2.900 63.240 ;
      RECT 7.170 56.830 7.430 57.855 ;
      RECT 3.660 58.135 3.920 58.945 ;
      RECT 4.440 58.135 4.700 60.435 ;
      RECT 5.220 58.135 5.480 58.945 ;
      RECT 6.000 58.135 6.260 60.435 ;
      RECT 6.780 58.135 7.040 60.435 ;
      RECT 7.560 58.135 7.820 58.945 ;
      RECT 8.340 58.135 8.600 60.435 ;
      RECT 9.120 58.135 9.380 58.945 ;
      RECT 3.660 59.625 3.920 60.435 ;
      RECT 5.220 59.625 5.480 60.435 ;
      RECT 7.560 59.625 7.820 60.435 ;
      RECT 9.120 59.625 9.380 60.435 ;
      RECT 3.270 60.715 3.530 63.740 ;
      RECT 4.050 60.715 4.310 63.740 ;
      RECT 4.830 60.715 5.090 62.240 ;
      RECT 5.610 60.715 5.870 62.740 ;
      RECT 6.390 60.715 6.650 63.740 ;
      RECT 7.170 60.715 7.430 61.740 ;
      RECT 7.950 60.715 8.210 63.240 ;
      RECT 8.730 60.715 8.990 63.740 ;
      RECT 9.510 60.715 9.770 63.740 ;
    LAYER met2 ;
      RECT 1.890 1.320 11.150 1.640 ;
      RECT 1.890 7.570 11.150 7.890 ;
      RECT 6.360 8.070 12.030 8.390 ;
      RECT 1.010 8.570 9.240 8.890 ;
      RECT 3.800 29.570 12.030 29.890 ;
      RECT 1.010 30.070 6.680 30.390 ;
      RECT 1.890 30.570 11.150 30.890 ;
      RECT 7.530 32.070 12.030 32.390 ;
      RECT 1.010 33.570 5.510 33.890 ;
      RECT 5.190 40.570 12.030 40.890 ;
      RECT 1.010 42.070 7.850 42.390 ;
      RECT 2.170 55.330 8.240 55.650 ;
      RECT 2.610 56.830 7.460 57.150 ;
      RECT 2.170 61.420 7.460 61.740 ;
      RECT 2.610 62.920 8.240 63.240 ;
    LAYER met3 ;
      RECT 6.355 6.565 6.685 59.450 ;
      RECT 7.615 40.565 7.945 55.655 ;
      RECT 6.985 41.065 7.315 56.155 ;
      RECT 5.725 41.565 6.055 56.655 ;
      RECT 5.095 42.065 5.425 57.155 ;
  END
END strongarm_w8_l1_f4_t8_n2_p2_r1_l0p5

END LIBRARY
