VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO srlatch_n1_p2_l0p5
  CLASS BLOCK ;
  FOREIGN srlatch_n1_p2_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 16.310 BY 27.380 ;
  PIN oa
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.315 8.070 10.520 8.390 ;
        RECT 2.925 22.035 10.520 22.355 ;
    END
  END oa
  PIN ob
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.830 12.070 12.995 12.390 ;
        RECT 10.830 26.035 13.385 26.355 ;
    END
  END ob
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.605 3.320 8.000 3.640 ;
        RECT 7.215 16.740 8.000 17.060 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.050 2.820 8.705 3.140 ;
        RECT 7.050 16.240 9.095 16.560 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.515 14.230 15.795 14.570 ;
        RECT 0.515 14.570 0.855 26.525 ;
        RECT 15.455 14.570 15.795 26.865 ;
        RECT 0.515 26.525 15.455 26.865 ;
      LAYER met2 ;
        RECT 0.525 18.240 15.785 18.560 ;
        RECT 0.525 23.035 15.785 23.355 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.905 0.310 15.405 0.650 ;
        RECT 0.905 0.650 1.245 12.560 ;
        RECT 15.065 0.650 15.405 12.900 ;
        RECT 0.905 12.560 15.065 12.900 ;
      LAYER met2 ;
        RECT 0.915 5.320 15.395 5.640 ;
        RECT 0.915 9.070 15.395 9.390 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.905 0.310 15.405 0.650 ;
      RECT 0.905 0.650 1.245 12.560 ;
      RECT 15.065 0.650 15.405 12.900 ;
      RECT 3.000 6.445 3.170 7.455 ;
      RECT 3.780 6.445 3.950 7.455 ;
      RECT 4.560 6.445 4.730 7.455 ;
      RECT 5.340 6.445 5.510 7.455 ;
      RECT 6.120 6.445 6.290 7.455 ;
      RECT 6.900 6.445 7.070 7.455 ;
      RECT 7.680 6.445 7.850 7.455 ;
      RECT 8.460 6.445 8.630 7.455 ;
      RECT 9.240 6.445 9.410 7.455 ;
      RECT 10.020 6.445 10.190 7.455 ;
      RECT 10.800 6.445 10.970 7.455 ;
      RECT 11.580 6.445 11.750 7.455 ;
      RECT 12.360 6.445 12.530 7.455 ;
      RECT 13.140 6.445 13.310 7.455 ;
      RECT 3.310 7.640 3.640 7.810 ;
      RECT 4.090 7.640 4.420 7.810 ;
      RECT 4.870 7.640 5.200 7.810 ;
      RECT 5.650 7.640 5.980 7.810 ;
      RECT 6.430 7.640 6.760 7.810 ;
      RECT 7.210 7.640 7.540 7.810 ;
      RECT 7.990 7.640 8.320 7.810 ;
      RECT 8.770 7.640 9.100 7.810 ;
      RECT 9.550 7.640 9.880 7.810 ;
      RECT 10.330 7.640 10.660 7.810 ;
      RECT 11.110 7.640 11.440 7.810 ;
      RECT 11.890 7.640 12.220 7.810 ;
      RECT 12.670 7.640 13.000 7.810 ;
      RECT 0.905 12.560 15.065 12.900 ;
      RECT 0.515 14.230 15.795 14.570 ;
      RECT 0.515 14.570 0.855 26.525 ;
      RECT 15.455 14.570 15.795 26.865 ;
      RECT 2.610 19.355 2.780 21.385 ;
      RECT 3.390 19.355 3.560 21.385 ;
      RECT 4.170 19.355 4.340 21.385 ;
      RECT 4.950 19.355 5.120 21.385 ;
      RECT 5.730 19.355 5.900 21.385 ;
      RECT 6.510 19.355 6.680 21.385 ;
      RECT 7.290 19.355 7.460 21.385 ;
      RECT 8.070 19.355 8.240 21.385 ;
      RECT 8.850 19.355 9.020 21.385 ;
      RECT 9.630 19.355 9.800 21.385 ;
      RECT 10.410 19.355 10.580 21.385 ;
      RECT 11.190 19.355 11.360 21.385 ;
      RECT 11.970 19.355 12.140 21.385 ;
      RECT 12.750 19.355 12.920 21.385 ;
      RECT 13.530 19.355 13.700 21.385 ;
      RECT 2.920 21.605 3.250 21.775 ;
      RECT 3.700 21.605 4.030 21.775 ;
      RECT 4.480 21.605 4.810 21.775 ;
      RECT 5.260 21.605 5.590 21.775 ;
      RECT 6.040 21.605 6.370 21.775 ;
      RECT 6.820 21.605 7.150 21.775 ;
      RECT 7.600 21.605 7.930 21.775 ;
      RECT 8.380 21.605 8.710 21.775 ;
      RECT 9.160 21.605 9.490 21.775 ;
      RECT 9.940 21.605 10.270 21.775 ;
      RECT 10.720 21.605 11.050 21.775 ;
      RECT 11.500 21.605 11.830 21.775 ;
      RECT 12.280 21.605 12.610 21.775 ;
      RECT 13.060 21.605 13.390 21.775 ;
      RECT 0.515 26.525 15.455 26.865 ;
    LAYER met1 ;
      RECT 2.325 0.820 2.585 11.890 ;
      RECT 13.095 0.820 13.355 7.275 ;
      RECT 11.535 1.320 11.795 7.275 ;
      RECT 13.725 1.320 13.985 11.390 ;
      RECT 1.885 1.820 2.145 10.390 ;
      RECT 10.755 1.820 11.015 7.275 ;
      RECT 9.975 2.320 10.235 7.275 ;
      RECT 8.415 2.820 8.675 7.275 ;
      RECT 7.635 3.320 7.895 7.275 ;
      RECT 6.075 3.820 6.335 7.275 ;
      RECT 5.295 4.320 5.555 7.275 ;
      RECT 14.165 4.320 14.425 10.890 ;
      RECT 1.445 4.820 1.705 9.890 ;
      RECT 4.515 4.820 4.775 7.275 ;
      RECT 3.735 5.320 3.995 7.275 ;
      RECT 6.855 5.320 7.115 7.275 ;
      RECT 9.195 5.320 9.455 7.275 ;
      RECT 12.315 5.320 12.575 7.275 ;
      RECT 2.955 5.820 3.215 7.275 ;
      RECT 14.605 5.820 14.865 8.890 ;
      RECT 3.345 7.580 3.605 8.390 ;
      RECT 4.125 7.580 4.385 8.890 ;
      RECT 4.905 7.580 5.165 9.390 ;
      RECT 5.685 7.580 5.945 9.890 ;
      RECT 6.465 7.580 6.725 10.390 ;
      RECT 7.245 7.580 7.505 10.890 ;
      RECT 8.025 7.580 8.285 9.390 ;
      RECT 8.805 7.580 9.065 10.390 ;
      RECT 9.585 7.580 9.845 10.890 ;
      RECT 10.365 7.580 10.625 11.390 ;
      RECT 11.145 7.580 11.405 9.390 ;
      RECT 11.925 7.580 12.185 11.890 ;
      RECT 12.705 7.580 12.965 12.390 ;
      RECT 1.935 14.740 2.195 25.855 ;
      RECT 13.485 14.740 13.745 21.235 ;
      RECT 11.925 15.240 12.185 21.235 ;
      RECT 14.115 15.240 14.375 25.355 ;
      RECT 1.495 15.740 1.755 24.355 ;
      RECT 9.585 15.740 9.845 21.235 ;
      RECT 11.145 15.740 11.405 21.235 ;
      RECT 8.805 16.240 9.065 21.235 ;
      RECT 7.245 16.740 7.505 21.235 ;
      RECT 4.905 17.240 5.165 21.235 ;
      RECT 6.465 17.240 6.725 21.235 ;
      RECT 14.555 17.240 14.815 24.855 ;
      RECT 1.055 17.740 1.315 23.855 ;
      RECT 4.125 17.740 4.385 21.235 ;
      RECT 3.345 18.240 3.605 21.235 ;
      RECT 5.685 18.240 5.945 21.235 ;
      RECT 8.025 18.240 8.285 21.235 ;
      RECT 10.365 18.240 10.625 21.235 ;
      RECT 12.705 18.240 12.965 21.235 ;
      RECT 2.565 18.740 2.825 21.235 ;
      RECT 14.995 18.740 15.255 22.855 ;
      RECT 2.955 21.545 3.215 22.355 ;
      RECT 3.735 21.545 3.995 22.855 ;
      RECT 4.515 21.545 4.775 23.355 ;
      RECT 5.295 21.545 5.555 23.855 ;
      RECT 6.075 21.545 6.335 24.355 ;
      RECT 6.855 21.545 7.115 23.355 ;
      RECT 7.635 21.545 7.895 24.855 ;
      RECT 8.415 21.545 8.675 24.355 ;
      RECT 9.195 21.545 9.455 23.355 ;
      RECT 9.975 21.545 10.235 25.355 ;
      RECT 10.755 21.545 11.015 24.855 ;
      RECT 11.535 21.545 11.795 23.355 ;
      RECT 12.315 21.545 12.575 25.855 ;
      RECT 13.095 21.545 13.355 26.355 ;
    LAYER met2 ;
      RECT 2.295 0.820 13.385 1.140 ;
      RECT 11.505 1.320 14.015 1.640 ;
      RECT 1.855 1.820 11.045 2.140 ;
      RECT 9.945 2.320 10.265 2.640 ;
      RECT 7.025 2.820 7.050 3.140 ;
      RECT 8.000 3.320 8.025 3.640 ;
      RECT 6.045 3.820 6.365 4.140 ;
      RECT 5.265 4.320 14.455 4.640 ;
      RECT 1.415 4.820 4.805 5.140 ;
      RECT 2.925 5.820 14.895 6.140 ;
      RECT 10.520 8.070 10.545 8.390 ;
      RECT 4.095 8.570 14.895 8.890 ;
      RECT 1.415 9.570 9.285 9.890 ;
      RECT 1.855 10.070 9.095 10.390 ;
      RECT 7.215 10.570 14.455 10.890 ;
      RECT 5.765 11.070 14.015 11.390 ;
      RECT 2.295 11.570 12.215 11.890 ;
      RECT 10.805 12.070 10.830 12.390 ;
      RECT 1.905 14.740 13.775 15.060 ;
      RECT 5.765 15.240 14.405 15.560 ;
      RECT 1.465 15.740 11.435 16.060 ;
      RECT 7.025 16.240 7.050 16.560 ;
      RECT 8.000 16.740 8.025 17.060 ;
      RECT 4.875 17.240 14.845 17.560 ;
      RECT 1.025 17.740 9.285 18.060 ;
      RECT 2.535 18.740 15.285 19.060 ;
      RECT 10.520 22.035 10.545 22.355 ;
      RECT 3.705 22.535 15.285 22.855 ;
      RECT 1.025 23.535 5.585 23.855 ;
      RECT 1.465 24.035 8.705 24.355 ;
      RECT 7.605 24.535 14.845 24.855 ;
      RECT 9.945 25.035 14.405 25.355 ;
      RECT 1.905 25.535 12.605 25.855 ;
      RECT 10.805 26.035 10.830 26.355 ;
    LAYER met3 ;
      RECT 7.045 2.815 7.375 16.565 ;
      RECT 7.675 3.315 8.005 17.065 ;
      RECT 10.195 8.065 10.525 22.360 ;
      RECT 9.565 8.565 9.895 19.065 ;
      RECT 8.935 9.565 9.265 18.065 ;
      RECT 6.415 10.065 6.745 16.065 ;
      RECT 8.305 10.565 8.635 17.565 ;
      RECT 5.785 11.065 6.115 15.565 ;
      RECT 5.155 11.565 5.485 15.065 ;
      RECT 10.825 12.065 11.155 26.360 ;
  END
END srlatch_n1_p2_l0p5

END LIBRARY
