VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO strongarm_w8_l1_f4_t8_n2_p2_r1_l0p5
  CLASS BLOCK ;
  FOREIGN strongarm_w8_l1_f4_t8_n2_p2_r1_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.540 BY 65.265 ;
  PIN ia
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.140 17.820 8.850 18.140 ;
        RECT 2.140 31.070 7.570 31.390 ;
    END
  END ia
  PIN ib
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.970 18.820 11.400 19.140 ;
        RECT 4.690 30.070 11.400 30.390 ;
    END
  END ib
  PIN clk
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.220 6.570 7.320 6.890 ;
        RECT 1.980 59.125 11.560 59.445 ;
        RECT 1.980 63.920 11.560 64.240 ;
    END
  END clk
  PIN oa
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.260 33.070 6.540 33.390 ;
        RECT 1.260 35.820 7.710 36.140 ;
        RECT 1.260 37.820 7.320 38.140 ;
        RECT 1.260 42.570 6.300 42.890 ;
        RECT 2.420 45.240 6.540 45.560 ;
        RECT 2.420 49.535 7.710 49.855 ;
        RECT 2.420 51.035 7.320 51.355 ;
        RECT 2.420 53.330 6.150 53.650 ;
        RECT 2.420 55.330 5.370 55.650 ;
        RECT 2.420 61.125 6.150 61.445 ;
    END
  END oa
  PIN ob
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.000 32.070 12.280 32.390 ;
        RECT 5.830 36.820 12.280 37.140 ;
        RECT 6.220 38.820 12.280 39.140 ;
        RECT 7.240 41.570 12.280 41.890 ;
        RECT 7.000 46.240 11.120 46.560 ;
        RECT 5.830 48.535 11.120 48.855 ;
        RECT 6.220 50.035 11.120 50.355 ;
        RECT 7.390 54.330 11.120 54.650 ;
        RECT 5.830 56.330 11.120 56.650 ;
        RECT 5.050 60.125 11.120 60.445 ;
    END
  END ob
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.470 44.730 12.070 45.070 ;
        RECT 1.470 45.070 1.810 64.410 ;
        RECT 11.730 45.070 12.070 64.410 ;
        RECT 1.470 64.410 12.070 64.750 ;
      LAYER met2 ;
        RECT 1.480 45.740 12.060 46.060 ;
        RECT 1.480 49.035 12.060 49.355 ;
        RECT 1.480 50.535 12.060 50.855 ;
        RECT 1.480 53.830 12.060 54.150 ;
        RECT 1.480 55.830 12.060 56.150 ;
        RECT 1.480 58.625 12.060 58.945 ;
        RECT 1.480 60.625 12.060 60.945 ;
        RECT 1.480 63.420 12.060 63.740 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.310 0.310 13.230 0.650 ;
        RECT 0.310 0.650 0.650 43.060 ;
        RECT 12.890 0.650 13.230 43.060 ;
        RECT 0.310 43.060 13.230 43.400 ;
      LAYER met2 ;
        RECT 0.320 1.320 13.220 1.640 ;
        RECT 0.320 8.070 13.220 8.390 ;
        RECT 0.320 18.320 13.220 18.640 ;
        RECT 0.320 20.320 13.220 20.640 ;
        RECT 0.320 30.570 13.220 30.890 ;
        RECT 0.320 32.570 13.220 32.890 ;
        RECT 0.320 36.320 13.220 36.640 ;
        RECT 0.320 38.320 13.220 38.640 ;
        RECT 0.320 42.070 13.220 42.390 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.310 0.310 13.230 0.650 ;
      RECT 0.310 0.650 0.650 43.060 ;
      RECT 12.890 0.650 13.230 43.060 ;
      RECT 5.905 2.085 6.075 5.815 ;
      RECT 6.685 2.085 6.855 5.815 ;
      RECT 7.465 2.085 7.635 5.815 ;
      RECT 6.215 6.140 6.545 6.310 ;
      RECT 6.995 6.140 7.325 6.310 ;
      RECT 2.845 9.295 3.015 17.105 ;
      RECT 4.125 9.295 4.295 17.105 ;
      RECT 5.405 9.295 5.575 17.105 ;
      RECT 6.685 9.295 6.855 17.105 ;
      RECT 7.965 9.295 8.135 17.105 ;
      RECT 9.245 9.295 9.415 17.105 ;
      RECT 10.525 9.295 10.695 17.105 ;
      RECT 3.065 17.390 4.075 17.560 ;
      RECT 4.345 17.390 5.355 17.560 ;
      RECT 5.625 17.390 6.635 17.560 ;
      RECT 6.905 17.390 7.915 17.560 ;
      RECT 8.185 17.390 9.195 17.560 ;
      RECT 9.465 17.390 10.475 17.560 ;
      RECT 2.845 21.545 3.015 29.355 ;
      RECT 4.125 21.545 4.295 29.355 ;
      RECT 5.405 21.545 5.575 29.355 ;
      RECT 6.685 21.545 6.855 29.355 ;
      RECT 7.965 21.545 8.135 29.355 ;
      RECT 9.245 21.545 9.415 29.355 ;
      RECT 10.525 21.545 10.695 29.355 ;
      RECT 3.065 29.640 4.075 29.810 ;
      RECT 4.345 29.640 5.355 29.810 ;
      RECT 5.625 29.640 6.635 29.810 ;
      RECT 6.905 29.640 7.915 29.810 ;
      RECT 8.185 29.640 9.195 29.810 ;
      RECT 9.465 29.640 10.475 29.810 ;
      RECT 4.735 34.195 4.905 35.205 ;
      RECT 5.515 34.195 5.685 35.205 ;
      RECT 6.295 34.195 6.465 35.205 ;
      RECT 7.075 34.195 7.245 35.205 ;
      RECT 7.855 34.195 8.025 35.205 ;
      RECT 8.635 34.195 8.805 35.205 ;
      RECT 5.045 35.390 5.375 35.560 ;
      RECT 5.825 35.390 6.155 35.560 ;
      RECT 6.605 35.390 6.935 35.560 ;
      RECT 7.385 35.390 7.715 35.560 ;
      RECT 8.165 35.390 8.495 35.560 ;
      RECT 4.735 39.945 4.905 40.955 ;
      RECT 5.515 39.945 5.685 40.955 ;
      RECT 6.295 39.945 6.465 40.955 ;
      RECT 7.075 39.945 7.245 40.955 ;
      RECT 7.855 39.945 8.025 40.955 ;
      RECT 8.635 39.945 8.805 40.955 ;
      RECT 5.045 41.140 5.375 41.310 ;
      RECT 5.825 41.140 6.155 41.310 ;
      RECT 6.605 41.140 6.935 41.310 ;
      RECT 7.385 41.140 7.715 41.310 ;
      RECT 8.165 41.140 8.495 41.310 ;
      RECT 0.310 43.060 13.230 43.400 ;
      RECT 1.470 44.730 12.070 45.070 ;
      RECT 1.470 45.070 1.810 64.410 ;
      RECT 11.730 45.070 12.070 64.410 ;
      RECT 4.735 46.865 4.905 47.875 ;
      RECT 5.515 46.865 5.685 47.875 ;
      RECT 6.295 46.865 6.465 47.875 ;
      RECT 7.075 46.865 7.245 47.875 ;
      RECT 7.855 46.865 8.025 47.875 ;
      RECT 8.635 46.865 8.805 47.875 ;
      RECT 5.045 48.105 5.375 48.275 ;
      RECT 5.825 48.105 6.155 48.275 ;
      RECT 6.605 48.105 6.935 48.275 ;
      RECT 7.385 48.105 7.715 48.275 ;
      RECT 8.165 48.105 8.495 48.275 ;
      RECT 4.735 51.660 4.905 52.670 ;
      RECT 5.515 51.660 5.685 52.670 ;
      RECT 6.295 51.660 6.465 52.670 ;
      RECT 7.075 51.660 7.245 52.670 ;
      RECT 7.855 51.660 8.025 52.670 ;
      RECT 8.635 51.660 8.805 52.670 ;
      RECT 5.045 52.900 5.375 53.070 ;
      RECT 5.825 52.900 6.155 53.070 ;
      RECT 6.605 52.900 6.935 53.070 ;
      RECT 7.385 52.900 7.715 53.070 ;
      RECT 8.165 52.900 8.495 53.070 ;
      RECT 3.565 57.545 3.735 57.875 ;
      RECT 4.345 57.545 4.515 57.875 ;
      RECT 5.125 57.545 5.295 57.875 ;
      RECT 5.905 57.545 6.075 57.875 ;
      RECT 6.685 57.545 6.855 57.875 ;
      RECT 7.465 57.545 7.635 57.875 ;
      RECT 8.245 57.545 8.415 57.875 ;
      RECT 9.025 57.545 9.195 57.875 ;
      RECT 9.805 57.545 9.975 57.875 ;
      RECT 3.875 58.195 4.205 58.365 ;
      RECT 4.655 58.195 4.985 58.365 ;
      RECT 5.435 58.195 5.765 58.365 ;
      RECT 6.215 58.195 6.545 58.365 ;
      RECT 6.995 58.195 7.325 58.365 ;
      RECT 7.775 58.195 8.105 58.365 ;
      RECT 8.555 58.195 8.885 58.365 ;
      RECT 9.335 58.195 9.665 58.365 ;
      RECT 3.565 62.340 3.735 62.670 ;
      RECT 4.345 62.340 4.515 62.670 ;
      RECT 5.125 62.340 5.295 62.670 ;
      RECT 5.905 62.340 6.075 62.670 ;
      RECT 6.685 62.340 6.855 62.670 ;
      RECT 7.465 62.340 7.635 62.670 ;
      RECT 8.245 62.340 8.415 62.670 ;
      RECT 9.025 62.340 9.195 62.670 ;
      RECT 9.805 62.340 9.975 62.670 ;
      RECT 3.875 62.990 4.205 63.160 ;
      RECT 4.655 62.990 4.985 63.160 ;
      RECT 5.435 62.990 5.765 63.160 ;
      RECT 6.215 62.990 6.545 63.160 ;
      RECT 6.995 62.990 7.325 63.160 ;
      RECT 7.775 62.990 8.105 63.160 ;
      RECT 8.555 62.990 8.885 63.160 ;
      RECT 9.335 62.990 9.665 63.160 ;
      RECT 1.470 64.410 12.070 64.750 ;
    LAYER met1 ;
      RECT 0.850 0.820 1.110 20.140 ;
      RECT 6.640 0.820 6.900 5.715 ;
      RECT 12.430 0.820 12.690 20.140 ;
      RECT 5.860 1.320 6.120 5.715 ;
      RECT 7.420 1.320 7.680 5.715 ;
      RECT 6.250 6.080 6.510 6.890 ;
      RECT 7.030 6.080 7.290 6.890 ;
      RECT 6.640 7.070 6.900 16.945 ;
      RECT 11.550 7.070 11.810 39.640 ;
      RECT 5.360 7.570 5.620 16.945 ;
      RECT 7.920 7.570 8.180 16.945 ;
      RECT 2.800 8.070 3.060 16.945 ;
      RECT 10.480 8.070 10.740 16.945 ;
      RECT 1.730 8.570 1.990 37.640 ;
      RECT 4.080 8.570 4.340 16.945 ;
      RECT 9.200 8.570 9.460 16.945 ;
      RECT 3.275 17.330 3.865 17.620 ;
      RECT 4.555 17.330 5.145 17.620 ;
      RECT 5.835 17.330 6.425 17.620 ;
      RECT 7.115 17.330 7.705 17.620 ;
      RECT 8.395 17.330 8.985 17.620 ;
      RECT 9.675 17.330 10.265 17.620 ;
      RECT 3.440 17.620 3.700 18.640 ;
      RECT 4.720 17.620 4.980 18.140 ;
      RECT 6.000 17.620 6.260 19.140 ;
      RECT 7.280 17.620 7.540 19.140 ;
      RECT 8.560 17.620 8.820 18.140 ;
      RECT 9.840 17.620 10.100 18.640 ;
      RECT 2.170 17.820 2.430 31.390 ;
      RECT 11.110 18.820 11.370 30.390 ;
      RECT 6.640 19.320 6.900 29.195 ;
      RECT 5.360 19.820 5.620 29.195 ;
      RECT 7.920 19.820 8.180 29.195 ;
      RECT 2.800 20.320 3.060 29.195 ;
      RECT 10.480 20.320 10.740 29.195 ;
      RECT 4.080 20.820 4.340 29.195 ;
      RECT 9.200 20.820 9.460 29.195 ;
      RECT 3.275 29.580 3.865 29.870 ;
      RECT 4.555 29.580 5.145 29.870 ;
      RECT 5.835 29.580 6.425 29.870 ;
      RECT 7.115 29.580 7.705 29.870 ;
      RECT 8.395 29.580 8.985 29.870 ;
      RECT 9.675 29.580 10.265 29.870 ;
      RECT 3.440 29.870 3.700 30.890 ;
      RECT 4.720 29.870 4.980 30.390 ;
      RECT 6.000 29.870 6.260 31.390 ;
      RECT 7.280 29.870 7.540 31.390 ;
      RECT 8.560 29.870 8.820 30.390 ;
      RECT 9.840 29.870 10.100 30.890 ;
      RECT 7.810 31.570 8.070 35.025 ;
      RECT 7.030 32.070 7.290 35.025 ;
      RECT 11.990 32.070 12.250 41.890 ;
      RECT 4.690 32.570 4.950 35.025 ;
      RECT 8.590 32.570 8.850 35.025 ;
      RECT 1.290 33.070 1.550 42.890 ;
      RECT 6.250 33.070 6.510 35.025 ;
      RECT 5.470 33.570 5.730 35.025 ;
      RECT 5.080 35.330 5.340 36.640 ;
      RECT 5.860 35.330 6.120 37.140 ;
      RECT 6.640 35.330 6.900 36.640 ;
      RECT 7.420 35.330 7.680 36.140 ;
      RECT 8.200 35.330 8.460 36.640 ;
      RECT 7.810 37.320 8.070 40.775 ;
      RECT 7.030 37.820 7.290 40.775 ;
      RECT 4.690 38.320 4.950 40.775 ;
      RECT 8.590 38.320 8.850 40.775 ;
      RECT 6.250 38.820 6.510 40.775 ;
      RECT 5.470 39.320 5.730 40.775 ;
      RECT 5.080 41.080 5.340 42.390 ;
      RECT 5.860 41.080 6.120 42.890 ;
      RECT 6.640 41.080 6.900 42.390 ;
      RECT 7.420 41.080 7.680 41.890 ;
      RECT 8.200 41.080 8.460 42.390 ;
      RECT 2.450 45.240 2.710 61.445 ;
      RECT 6.250 45.240 6.510 47.695 ;
      RECT 4.690 45.740 4.950 47.695 ;
      RECT 5.470 45.740 5.730 47.695 ;
      RECT 7.810 45.740 8.070 47.695 ;
      RECT 8.590 45.740 8.850 47.695 ;
      RECT 7.030 46.240 7.290 47.695 ;
      RECT 10.830 46.240 11.090 60.445 ;
      RECT 5.080 48.045 5.340 49.355 ;
      RECT 5.860 48.045 6.120 48.855 ;
      RECT 6.640 48.045 6.900 49.355 ;
      RECT 7.420 48.045 7.680 49.855 ;
      RECT 8.200 48.045 8.460 49.355 ;
      RECT 6.250 50.035 6.510 52.490 ;
      RECT 4.690 50.535 4.950 52.490 ;
      RECT 5.470 50.535 5.730 52.490 ;
      RECT 7.810 50.535 8.070 52.490 ;
      RECT 8.590 50.535 8.850 52.490 ;
      RECT 7.030 51.035 7.290 52.490 ;
      RECT 5.080 52.840 5.340 54.150 ;
      RECT 5.860 52.840 6.120 53.650 ;
      RECT 6.640 52.840 6.900 54.150 ;
      RECT 7.420 52.840 7.680 54.650 ;
      RECT 8.200 52.840 8.460 54.150 ;
      RECT 2.890 54.830 3.150 61.945 ;
      RECT 7.420 54.830 7.680 57.855 ;
      RECT 5.080 55.330 5.340 57.855 ;
      RECT 3.520 55.830 3.780 57.855 ;
      RECT 4.300 55.830 4.560 57.855 ;
      RECT 6.640 55.830 6.900 57.855 ;
      RECT 8.980 55.830 9.240 57.855 ;
      RECT 9.760 55.830 10.020 57.855 ;
      RECT 5.860 56.330 6.120 57.855 ;
      RECT 8.200 56.830 8.460 57.855 ;
      RECT 10.390 56.830 10.650 59.945 ;
      RECT 3.910 58.135 4.170 58.945 ;
      RECT 4.690 58.135 4.950 59.445 ;
      RECT 5.470 58.135 5.730 58.945 ;
      RECT 6.250 58.135 6.510 59.445 ;
      RECT 7.030 58.135 7.290 59.445 ;
      RECT 7.810 58.135 8.070 58.945 ;
      RECT 8.590 58.135 8.850 59.445 ;
      RECT 9.370 58.135 9.630 58.945 ;
      RECT 2.010 59.125 2.270 64.240 ;
      RECT 11.270 59.125 11.530 64.240 ;
      RECT 7.420 59.625 7.680 62.650 ;
      RECT 5.080 60.125 5.340 62.650 ;
      RECT 3.520 60.625 3.780 62.650 ;
      RECT 4.300 60.625 4.560 62.650 ;
      RECT 6.640 60.625 6.900 62.650 ;
      RECT 8.980 60.625 9.240 62.650 ;
      RECT 9.760 60.625 10.020 62.650 ;
      RECT 5.860 61.125 6.120 62.650 ;
      RECT 8.200 61.625 8.460 62.650 ;
      RECT 3.910 62.930 4.170 63.740 ;
      RECT 4.690 62.930 4.950 64.240 ;
      RECT 5.470 62.930 5.730 63.740 ;
      RECT 6.250 62.930 6.510 64.240 ;
      RECT 7.030 62.930 7.290 64.240 ;
      RECT 7.810 62.930 8.070 63.740 ;
      RECT 8.590 62.930 8.850 64.240 ;
      RECT 9.370 62.930 9.630 63.740 ;
    LAYER met2 ;
      RECT 0.820 0.820 12.720 1.140 ;
      RECT 6.610 7.070 11.840 7.390 ;
      RECT 0.820 7.570 12.720 7.890 ;
      RECT 1.700 8.570 9.490 8.890 ;
      RECT 1.700 19.320 6.930 19.640 ;
      RECT 0.820 19.820 12.720 20.140 ;
      RECT 4.050 20.820 11.840 21.140 ;
      RECT 7.780 31.570 11.840 31.890 ;
      RECT 1.700 33.570 5.760 33.890 ;
      RECT 1.700 37.320 8.100 37.640 ;
      RECT 5.440 39.320 11.840 39.640 ;
      RECT 7.215 41.570 7.240 41.890 ;
      RECT 6.300 42.570 6.325 42.890 ;
      RECT 2.860 54.830 7.710 55.150 ;
      RECT 7.845 56.830 10.680 57.150 ;
      RECT 7.390 59.625 10.680 59.945 ;
      RECT 2.860 61.625 8.490 61.945 ;
    LAYER met3 ;
      RECT 6.605 6.565 6.935 59.450 ;
      RECT 5.345 37.315 5.675 55.155 ;
      RECT 7.865 39.315 8.195 57.155 ;
      RECT 7.235 41.565 7.565 46.565 ;
      RECT 5.975 42.565 6.305 45.565 ;
  END
END strongarm_w8_l1_f4_t8_n2_p2_r1_l0p5

END LIBRARY
