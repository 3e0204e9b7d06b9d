VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO srlatch_n1_p2_l0p5
  CLASS BLOCK ;
  FOREIGN srlatch_n1_p2_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 16.690 BY 27.380 ;
  PIN oa
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.505 8.070 5.670 8.390 ;
        RECT 3.115 22.035 5.670 22.355 ;
    END
  END oa
  PIN ob
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.020 11.570 13.185 11.890 ;
        RECT 11.020 25.535 13.575 25.855 ;
    END
  END ob
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.795 4.320 8.190 4.640 ;
        RECT 7.405 17.240 8.190 17.560 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.500 3.820 8.895 4.140 ;
        RECT 8.500 16.740 9.285 17.060 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.515 14.230 16.175 14.570 ;
        RECT 0.515 14.570 0.855 26.525 ;
        RECT 15.835 14.570 16.175 26.865 ;
        RECT 0.515 26.525 15.835 26.865 ;
      LAYER met2 ;
        RECT 0.525 14.740 16.165 15.060 ;
        RECT 0.525 26.035 16.165 26.355 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.905 0.310 15.785 0.650 ;
        RECT 0.905 0.650 1.245 12.560 ;
        RECT 15.445 0.650 15.785 12.900 ;
        RECT 0.905 12.560 15.445 12.900 ;
      LAYER met2 ;
        RECT 0.915 0.820 15.775 1.140 ;
        RECT 0.915 12.070 15.775 12.390 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.905 0.310 15.785 0.650 ;
      RECT 0.905 0.650 1.245 12.560 ;
      RECT 15.445 0.650 15.785 12.900 ;
      RECT 3.190 6.445 3.360 7.455 ;
      RECT 3.970 6.445 4.140 7.455 ;
      RECT 4.750 6.445 4.920 7.455 ;
      RECT 5.530 6.445 5.700 7.455 ;
      RECT 6.310 6.445 6.480 7.455 ;
      RECT 7.090 6.445 7.260 7.455 ;
      RECT 7.870 6.445 8.040 7.455 ;
      RECT 8.650 6.445 8.820 7.455 ;
      RECT 9.430 6.445 9.600 7.455 ;
      RECT 10.210 6.445 10.380 7.455 ;
      RECT 10.990 6.445 11.160 7.455 ;
      RECT 11.770 6.445 11.940 7.455 ;
      RECT 12.550 6.445 12.720 7.455 ;
      RECT 13.330 6.445 13.500 7.455 ;
      RECT 3.500 7.640 3.830 7.810 ;
      RECT 4.280 7.640 4.610 7.810 ;
      RECT 5.060 7.640 5.390 7.810 ;
      RECT 5.840 7.640 6.170 7.810 ;
      RECT 6.620 7.640 6.950 7.810 ;
      RECT 7.400 7.640 7.730 7.810 ;
      RECT 8.180 7.640 8.510 7.810 ;
      RECT 8.960 7.640 9.290 7.810 ;
      RECT 9.740 7.640 10.070 7.810 ;
      RECT 10.520 7.640 10.850 7.810 ;
      RECT 11.300 7.640 11.630 7.810 ;
      RECT 12.080 7.640 12.410 7.810 ;
      RECT 12.860 7.640 13.190 7.810 ;
      RECT 0.905 12.560 15.445 12.900 ;
      RECT 0.515 14.230 16.175 14.570 ;
      RECT 0.515 14.570 0.855 26.525 ;
      RECT 15.835 14.570 16.175 26.865 ;
      RECT 2.800 19.355 2.970 21.385 ;
      RECT 3.580 19.355 3.750 21.385 ;
      RECT 4.360 19.355 4.530 21.385 ;
      RECT 5.140 19.355 5.310 21.385 ;
      RECT 5.920 19.355 6.090 21.385 ;
      RECT 6.700 19.355 6.870 21.385 ;
      RECT 7.480 19.355 7.650 21.385 ;
      RECT 8.260 19.355 8.430 21.385 ;
      RECT 9.040 19.355 9.210 21.385 ;
      RECT 9.820 19.355 9.990 21.385 ;
      RECT 10.600 19.355 10.770 21.385 ;
      RECT 11.380 19.355 11.550 21.385 ;
      RECT 12.160 19.355 12.330 21.385 ;
      RECT 12.940 19.355 13.110 21.385 ;
      RECT 13.720 19.355 13.890 21.385 ;
      RECT 3.110 21.605 3.440 21.775 ;
      RECT 3.890 21.605 4.220 21.775 ;
      RECT 4.670 21.605 5.000 21.775 ;
      RECT 5.450 21.605 5.780 21.775 ;
      RECT 6.230 21.605 6.560 21.775 ;
      RECT 7.010 21.605 7.340 21.775 ;
      RECT 7.790 21.605 8.120 21.775 ;
      RECT 8.570 21.605 8.900 21.775 ;
      RECT 9.350 21.605 9.680 21.775 ;
      RECT 10.130 21.605 10.460 21.775 ;
      RECT 10.910 21.605 11.240 21.775 ;
      RECT 11.690 21.605 12.020 21.775 ;
      RECT 12.470 21.605 12.800 21.775 ;
      RECT 13.250 21.605 13.580 21.775 ;
      RECT 0.515 26.525 15.835 26.865 ;
    LAYER met1 ;
      RECT 3.925 0.820 4.185 7.275 ;
      RECT 7.045 0.820 7.305 7.275 ;
      RECT 9.385 0.820 9.645 7.275 ;
      RECT 12.505 0.820 12.765 7.275 ;
      RECT 10.165 1.320 10.425 7.275 ;
      RECT 6.265 1.820 6.525 7.275 ;
      RECT 13.285 2.320 13.545 7.275 ;
      RECT 13.915 2.320 14.175 11.390 ;
      RECT 11.725 2.820 11.985 7.275 ;
      RECT 14.355 2.820 14.615 10.890 ;
      RECT 10.945 3.320 11.205 7.275 ;
      RECT 14.795 3.320 15.055 10.390 ;
      RECT 8.605 3.820 8.865 7.275 ;
      RECT 7.825 4.320 8.085 7.275 ;
      RECT 1.635 4.820 1.895 9.890 ;
      RECT 5.485 4.820 5.745 7.275 ;
      RECT 2.075 5.320 2.335 9.390 ;
      RECT 4.705 5.320 4.965 7.275 ;
      RECT 2.515 5.820 2.775 8.890 ;
      RECT 3.145 5.820 3.405 7.275 ;
      RECT 3.535 7.580 3.795 8.390 ;
      RECT 4.315 7.580 4.575 8.890 ;
      RECT 5.095 7.580 5.355 12.390 ;
      RECT 5.875 7.580 6.135 9.390 ;
      RECT 6.655 7.580 6.915 10.390 ;
      RECT 7.435 7.580 7.695 9.890 ;
      RECT 8.215 7.580 8.475 12.390 ;
      RECT 8.995 7.580 9.255 10.390 ;
      RECT 9.775 7.580 10.035 9.890 ;
      RECT 10.555 7.580 10.815 10.890 ;
      RECT 11.335 7.580 11.595 12.390 ;
      RECT 12.115 7.580 12.375 11.390 ;
      RECT 12.895 7.580 13.155 11.890 ;
      RECT 3.535 14.740 3.795 21.235 ;
      RECT 5.875 14.740 6.135 21.235 ;
      RECT 8.215 14.740 8.475 21.235 ;
      RECT 10.555 14.740 10.815 21.235 ;
      RECT 12.895 14.740 13.155 21.235 ;
      RECT 13.675 15.240 13.935 21.235 ;
      RECT 14.305 15.240 14.565 25.355 ;
      RECT 12.115 15.740 12.375 21.235 ;
      RECT 14.745 15.740 15.005 24.855 ;
      RECT 9.775 16.240 10.035 21.235 ;
      RECT 11.335 16.240 11.595 21.235 ;
      RECT 15.185 16.240 15.445 24.355 ;
      RECT 8.995 16.740 9.255 21.235 ;
      RECT 7.435 17.240 7.695 21.235 ;
      RECT 1.245 17.740 1.505 23.855 ;
      RECT 5.095 17.740 5.355 21.235 ;
      RECT 6.655 17.740 6.915 21.235 ;
      RECT 1.685 18.240 1.945 23.355 ;
      RECT 4.315 18.240 4.575 21.235 ;
      RECT 2.125 18.740 2.385 22.855 ;
      RECT 2.755 18.740 3.015 21.235 ;
      RECT 3.145 21.545 3.405 22.355 ;
      RECT 3.925 21.545 4.185 22.855 ;
      RECT 4.705 21.545 4.965 26.355 ;
      RECT 5.485 21.545 5.745 23.355 ;
      RECT 6.265 21.545 6.525 24.355 ;
      RECT 7.045 21.545 7.305 26.355 ;
      RECT 7.825 21.545 8.085 23.855 ;
      RECT 8.605 21.545 8.865 24.355 ;
      RECT 9.385 21.545 9.645 26.355 ;
      RECT 10.165 21.545 10.425 24.855 ;
      RECT 10.945 21.545 11.205 23.855 ;
      RECT 11.725 21.545 11.985 26.355 ;
      RECT 12.505 21.545 12.765 25.355 ;
      RECT 13.285 21.545 13.545 25.855 ;
    LAYER met2 ;
      RECT 10.135 1.320 10.455 1.640 ;
      RECT 6.235 1.820 6.555 2.140 ;
      RECT 13.255 2.320 14.205 2.640 ;
      RECT 11.695 2.820 14.645 3.140 ;
      RECT 10.915 3.320 15.085 3.640 ;
      RECT 8.475 3.820 8.500 4.140 ;
      RECT 8.190 4.320 8.215 4.640 ;
      RECT 1.605 4.820 5.775 5.140 ;
      RECT 2.045 5.320 4.995 5.640 ;
      RECT 2.485 5.820 3.435 6.140 ;
      RECT 5.670 8.070 5.695 8.390 ;
      RECT 2.485 8.570 6.325 8.890 ;
      RECT 2.045 9.070 6.955 9.390 ;
      RECT 1.605 9.570 10.065 9.890 ;
      RECT 6.625 10.070 15.085 10.390 ;
      RECT 9.735 10.570 14.645 10.890 ;
      RECT 10.365 11.070 14.205 11.390 ;
      RECT 10.995 11.570 11.020 11.890 ;
      RECT 10.365 15.240 14.595 15.560 ;
      RECT 9.735 15.740 15.035 16.060 ;
      RECT 9.105 16.240 15.475 16.560 ;
      RECT 8.475 16.740 8.500 17.060 ;
      RECT 8.190 17.240 8.215 17.560 ;
      RECT 1.215 17.740 7.585 18.060 ;
      RECT 1.655 18.240 6.955 18.560 ;
      RECT 2.095 18.740 6.325 19.060 ;
      RECT 5.670 22.035 5.695 22.355 ;
      RECT 2.095 22.535 4.215 22.855 ;
      RECT 1.655 23.035 5.775 23.355 ;
      RECT 1.215 23.535 11.235 23.855 ;
      RECT 6.235 24.035 15.475 24.355 ;
      RECT 10.135 24.535 15.035 24.855 ;
      RECT 12.475 25.035 14.595 25.355 ;
      RECT 10.995 25.535 11.020 25.855 ;
    LAYER met3 ;
      RECT 8.495 3.815 8.825 17.065 ;
      RECT 7.865 4.315 8.195 17.565 ;
      RECT 5.345 8.065 5.675 22.360 ;
      RECT 5.975 8.565 6.305 19.065 ;
      RECT 6.605 9.065 6.935 18.565 ;
      RECT 7.235 9.565 7.565 18.065 ;
      RECT 9.125 10.065 9.455 16.565 ;
      RECT 9.755 10.565 10.085 16.065 ;
      RECT 10.385 11.065 10.715 15.565 ;
      RECT 11.015 11.565 11.345 25.860 ;
  END
END srlatch_n1_p2_l0p5

END LIBRARY
