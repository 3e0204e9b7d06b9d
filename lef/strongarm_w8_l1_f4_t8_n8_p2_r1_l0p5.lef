VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO strongarm_w8_l1_f4_t8_n8_p2_r1_l0p5
  CLASS BLOCK ;
  FOREIGN strongarm_w8_l1_f4_t8_n8_p2_r1_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.040 BY 70.765 ;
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
        RECT 4.410 65.125 8.630 65.445 ;
    END
  END clk
  PIN oa
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.890 33.070 6.290 33.390 ;
        RECT 1.890 38.820 7.460 39.140 ;
        RECT 1.890 40.820 5.900 41.140 ;
        RECT 1.890 47.570 7.070 47.890 ;
        RECT 2.610 52.240 6.290 52.560 ;
        RECT 2.610 54.535 7.460 54.855 ;
        RECT 2.610 56.535 5.900 56.855 ;
        RECT 2.610 59.830 7.070 60.150 ;
        RECT 4.800 62.330 10.870 62.650 ;
        RECT 5.580 68.420 10.870 68.740 ;
    END
  END oa
  PIN ob
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.750 32.570 11.150 32.890 ;
        RECT 5.580 39.320 11.150 39.640 ;
        RECT 7.140 41.320 11.150 41.640 ;
        RECT 5.970 47.070 11.150 47.390 ;
        RECT 6.750 51.740 10.430 52.060 ;
        RECT 5.580 55.035 10.430 55.355 ;
        RECT 7.140 57.035 10.430 57.355 ;
        RECT 5.970 59.330 10.430 59.650 ;
        RECT 5.580 61.830 10.430 62.150 ;
        RECT 4.800 67.920 10.430 68.240 ;
    END
  END ob
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.470 50.730 11.570 51.070 ;
        RECT 1.470 51.070 1.810 69.910 ;
        RECT 11.230 51.070 11.570 69.910 ;
        RECT 1.470 69.910 11.570 70.250 ;
      LAYER met2 ;
        RECT 1.480 51.240 11.560 51.560 ;
        RECT 1.480 55.535 11.560 55.855 ;
        RECT 1.480 56.035 11.560 56.355 ;
        RECT 1.480 60.330 11.560 60.650 ;
        RECT 1.480 60.830 11.560 61.150 ;
        RECT 1.480 64.625 11.560 64.945 ;
        RECT 1.480 65.625 11.560 65.945 ;
        RECT 1.480 69.420 11.560 69.740 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.310 0.310 12.730 0.650 ;
        RECT 0.310 0.650 0.650 49.060 ;
        RECT 12.390 0.650 12.730 49.060 ;
        RECT 0.310 49.060 12.730 49.400 ;
      LAYER met2 ;
        RECT 0.320 0.820 12.720 1.140 ;
        RECT 0.320 7.070 12.720 7.390 ;
        RECT 0.320 18.820 12.720 19.140 ;
        RECT 0.320 19.320 12.720 19.640 ;
        RECT 0.320 31.070 12.720 31.390 ;
        RECT 0.320 31.570 12.720 31.890 ;
        RECT 0.320 39.820 12.720 40.140 ;
        RECT 0.320 40.320 12.720 40.640 ;
        RECT 0.320 48.570 12.720 48.890 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.310 0.310 12.730 0.650 ;
      RECT 0.310 0.650 0.650 49.060 ;
      RECT 12.390 0.650 12.730 49.060 ;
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
      RECT 4.485 34.335 4.655 38.065 ;
      RECT 5.265 34.335 5.435 38.065 ;
      RECT 6.045 34.335 6.215 38.065 ;
      RECT 6.825 34.335 6.995 38.065 ;
      RECT 7.605 34.335 7.775 38.065 ;
      RECT 8.385 34.335 8.555 38.065 ;
      RECT 4.795 38.390 5.125 38.560 ;
      RECT 5.575 38.390 5.905 38.560 ;
      RECT 6.355 38.390 6.685 38.560 ;
      RECT 7.135 38.390 7.465 38.560 ;
      RECT 7.915 38.390 8.245 38.560 ;
      RECT 4.795 41.900 5.125 42.070 ;
      RECT 5.575 41.900 5.905 42.070 ;
      RECT 6.355 41.900 6.685 42.070 ;
      RECT 7.135 41.900 7.465 42.070 ;
      RECT 7.915 41.900 8.245 42.070 ;
      RECT 4.485 42.395 4.655 46.125 ;
      RECT 5.265 42.395 5.435 46.125 ;
      RECT 6.045 42.395 6.215 46.125 ;
      RECT 6.825 42.395 6.995 46.125 ;
      RECT 7.605 42.395 7.775 46.125 ;
      RECT 8.385 42.395 8.555 46.125 ;
      RECT 0.310 49.060 12.730 49.400 ;
      RECT 1.470 50.730 11.570 51.070 ;
      RECT 1.470 51.070 1.810 69.910 ;
      RECT 11.230 51.070 11.570 69.910 ;
      RECT 4.485 52.865 4.655 53.875 ;
      RECT 5.265 52.865 5.435 53.875 ;
      RECT 6.045 52.865 6.215 53.875 ;
      RECT 6.825 52.865 6.995 53.875 ;
      RECT 7.605 52.865 7.775 53.875 ;
      RECT 8.385 52.865 8.555 53.875 ;
      RECT 4.795 54.105 5.125 54.275 ;
      RECT 5.575 54.105 5.905 54.275 ;
      RECT 6.355 54.105 6.685 54.275 ;
      RECT 7.135 54.105 7.465 54.275 ;
      RECT 7.915 54.105 8.245 54.275 ;
      RECT 4.795 57.615 5.125 57.785 ;
      RECT 5.575 57.615 5.905 57.785 ;
      RECT 6.355 57.615 6.685 57.785 ;
      RECT 7.135 57.615 7.465 57.785 ;
      RECT 7.915 57.615 8.245 57.785 ;
      RECT 4.485 58.015 4.655 59.025 ;
      RECT 5.265 58.015 5.435 59.025 ;
      RECT 6.045 58.015 6.215 59.025 ;
      RECT 6.825 58.015 6.995 59.025 ;
      RECT 7.605 58.015 7.775 59.025 ;
      RECT 8.385 58.015 8.555 59.025 ;
      RECT 3.315 63.545 3.485 63.875 ;
      RECT 4.095 63.545 4.265 63.875 ;
      RECT 4.875 63.545 5.045 63.875 ;
      RECT 5.655 63.545 5.825 63.875 ;
      RECT 6.435 63.545 6.605 63.875 ;
      RECT 7.215 63.545 7.385 63.875 ;
      RECT 7.995 63.545 8.165 63.875 ;
      RECT 8.775 63.545 8.945 63.875 ;
      RECT 9.555 63.545 9.725 63.875 ;
      RECT 3.625 64.195 3.955 64.365 ;
      RECT 4.405 64.195 4.735 64.365 ;
      RECT 5.185 64.195 5.515 64.365 ;
      RECT 5.965 64.195 6.295 64.365 ;
      RECT 6.745 64.195 7.075 64.365 ;
      RECT 7.525 64.195 7.855 64.365 ;
      RECT 8.305 64.195 8.635 64.365 ;
      RECT 9.085 64.195 9.415 64.365 ;
      RECT 3.625 66.205 3.955 66.375 ;
      RECT 4.405 66.205 4.735 66.375 ;
      RECT 5.185 66.205 5.515 66.375 ;
      RECT 5.965 66.205 6.295 66.375 ;
      RECT 6.745 66.205 7.075 66.375 ;
      RECT 7.525 66.205 7.855 66.375 ;
      RECT 8.305 66.205 8.635 66.375 ;
      RECT 9.085 66.205 9.415 66.375 ;
      RECT 3.315 66.695 3.485 67.025 ;
      RECT 4.095 66.695 4.265 67.025 ;
      RECT 4.875 66.695 5.045 67.025 ;
      RECT 5.655 66.695 5.825 67.025 ;
      RECT 6.435 66.695 6.605 67.025 ;
      RECT 7.215 66.695 7.385 67.025 ;
      RECT 7.995 66.695 8.165 67.025 ;
      RECT 8.775 66.695 8.945 67.025 ;
      RECT 9.555 66.695 9.725 67.025 ;
      RECT 1.470 69.910 11.570 70.250 ;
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
      RECT 11.740 8.070 12.000 46.890 ;
      RECT 1.040 8.570 1.300 48.390 ;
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
      RECT 4.440 31.570 4.700 37.965 ;
      RECT 8.340 31.570 8.600 37.965 ;
      RECT 7.560 32.070 7.820 37.965 ;
      RECT 6.780 32.570 7.040 37.965 ;
      RECT 10.860 32.570 11.120 47.390 ;
      RECT 1.920 33.070 2.180 47.890 ;
      RECT 6.000 33.070 6.260 37.965 ;
      RECT 5.220 33.570 5.480 37.965 ;
      RECT 4.830 38.330 5.090 40.140 ;
      RECT 5.610 38.330 5.870 39.640 ;
      RECT 6.390 38.330 6.650 40.140 ;
      RECT 7.170 38.330 7.430 39.140 ;
      RECT 7.950 38.330 8.210 40.140 ;
      RECT 4.830 40.320 5.090 42.130 ;
      RECT 6.390 40.320 6.650 42.130 ;
      RECT 7.950 40.320 8.210 42.130 ;
      RECT 5.610 40.820 5.870 42.130 ;
      RECT 7.170 41.320 7.430 42.130 ;
      RECT 4.440 42.495 4.700 48.890 ;
      RECT 5.220 42.495 5.480 46.890 ;
      RECT 6.000 42.495 6.260 47.390 ;
      RECT 6.780 42.495 7.040 47.890 ;
      RECT 7.560 42.495 7.820 48.390 ;
      RECT 8.340 42.495 8.600 48.890 ;
      RECT 4.440 51.240 4.700 53.695 ;
      RECT 5.220 51.240 5.480 53.695 ;
      RECT 7.560 51.240 7.820 53.695 ;
      RECT 8.340 51.240 8.600 53.695 ;
      RECT 6.780 51.740 7.040 53.695 ;
      RECT 10.140 51.740 10.400 59.650 ;
      RECT 2.640 52.240 2.900 60.150 ;
      RECT 6.000 52.240 6.260 53.695 ;
      RECT 4.830 54.045 5.090 55.855 ;
      RECT 5.610 54.045 5.870 55.355 ;
      RECT 6.390 54.045 6.650 55.855 ;
      RECT 7.170 54.045 7.430 54.855 ;
      RECT 7.950 54.045 8.210 55.855 ;
      RECT 4.830 56.035 5.090 57.845 ;
      RECT 6.390 56.035 6.650 57.845 ;
      RECT 7.950 56.035 8.210 57.845 ;
      RECT 5.610 56.535 5.870 57.845 ;
      RECT 7.170 57.035 7.430 57.845 ;
      RECT 4.440 58.195 4.700 60.650 ;
      RECT 5.220 58.195 5.480 60.650 ;
      RECT 6.000 58.195 6.260 59.650 ;
      RECT 6.780 58.195 7.040 60.150 ;
      RECT 7.560 58.195 7.820 60.650 ;
      RECT 8.340 58.195 8.600 60.650 ;
      RECT 3.270 60.830 3.530 63.855 ;
      RECT 4.050 60.830 4.310 63.855 ;
      RECT 6.390 60.830 6.650 63.855 ;
      RECT 8.730 60.830 8.990 63.855 ;
      RECT 9.510 60.830 9.770 63.855 ;
      RECT 2.200 61.330 2.460 67.740 ;
      RECT 7.950 61.330 8.210 63.855 ;
      RECT 5.610 61.830 5.870 63.855 ;
      RECT 10.140 61.830 10.400 68.240 ;
      RECT 4.830 62.330 5.090 63.855 ;
      RECT 10.580 62.330 10.840 68.740 ;
      RECT 2.640 62.830 2.900 69.240 ;
      RECT 7.170 62.830 7.430 63.855 ;
      RECT 3.660 64.135 3.920 64.945 ;
      RECT 4.440 64.135 4.700 66.435 ;
      RECT 5.220 64.135 5.480 64.945 ;
      RECT 6.000 64.135 6.260 66.435 ;
      RECT 6.780 64.135 7.040 66.435 ;
      RECT 7.560 64.135 7.820 64.945 ;
      RECT 8.340 64.135 8.600 66.435 ;
      RECT 9.120 64.135 9.380 64.945 ;
      RECT 3.660 65.625 3.920 66.435 ;
      RECT 5.220 65.625 5.480 66.435 ;
      RECT 7.560 65.625 7.820 66.435 ;
      RECT 9.120 65.625 9.380 66.435 ;
      RECT 3.270 66.715 3.530 69.740 ;
      RECT 4.050 66.715 4.310 69.740 ;
      RECT 4.830 66.715 5.090 68.240 ;
      RECT 5.610 66.715 5.870 68.740 ;
      RECT 6.390 66.715 6.650 69.740 ;
      RECT 7.170 66.715 7.430 67.740 ;
      RECT 7.950 66.715 8.210 69.240 ;
      RECT 8.730 66.715 8.990 69.740 ;
      RECT 9.510 66.715 9.770 69.740 ;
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
      RECT 5.190 46.570 12.030 46.890 ;
      RECT 1.010 48.070 7.850 48.390 ;
      RECT 2.170 61.330 8.240 61.650 ;
      RECT 2.610 62.830 7.460 63.150 ;
      RECT 2.170 67.420 7.460 67.740 ;
      RECT 2.610 68.920 8.240 69.240 ;
    LAYER met3 ;
      RECT 6.355 6.565 6.685 65.450 ;
      RECT 7.615 46.565 7.945 61.655 ;
      RECT 6.985 47.065 7.315 62.155 ;
      RECT 5.725 47.565 6.055 62.655 ;
      RECT 5.095 48.065 5.425 63.155 ;
  END
END strongarm_w8_l1_f4_t8_n8_p2_r1_l0p5

END LIBRARY
