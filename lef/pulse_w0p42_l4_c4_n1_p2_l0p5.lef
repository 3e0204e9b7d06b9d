VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pulse_w0p42_l4_c4_n1_p2_l0p5
  CLASS BLOCK ;
  FOREIGN pulse_w0p42_l4_c4_n1_p2_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 12.780 BY 39.900 ;
  PIN clk
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.720 16.660 8.440 16.980 ;
        RECT 3.890 30.125 8.440 30.445 ;
    END
  END clk
  PIN az
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.500 17.160 9.070 17.480 ;
        RECT 3.110 29.625 9.070 29.945 ;
    END
  END az
  PIN equalise
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.010 12.410 11.520 12.730 ;
        RECT 6.230 20.160 11.520 20.480 ;
        RECT 2.090 23.330 8.500 23.650 ;
        RECT 2.090 33.125 9.670 33.445 ;
    END
  END equalise
  PIN equaliseb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.600 11.910 9.670 12.230 ;
        RECT 5.600 22.830 9.280 23.150 ;
    END
  END equaliseb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.700 22.320 12.080 22.660 ;
        RECT 0.700 22.660 1.040 39.045 ;
        RECT 11.740 22.660 12.080 39.045 ;
        RECT 0.700 39.045 12.080 39.385 ;
      LAYER met2 ;
        RECT 0.710 25.330 12.070 25.650 ;
        RECT 0.710 31.125 12.070 31.445 ;
        RECT 0.710 33.625 12.070 33.945 ;
        RECT 0.710 36.340 12.070 36.660 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.310 0.310 12.470 0.650 ;
        RECT 0.310 0.650 0.650 20.650 ;
        RECT 12.130 0.650 12.470 20.650 ;
        RECT 0.310 20.650 12.470 20.990 ;
      LAYER met2 ;
        RECT 0.320 0.820 12.460 1.140 ;
        RECT 0.320 6.570 12.460 6.890 ;
        RECT 0.320 9.240 12.460 9.560 ;
        RECT 0.320 13.910 12.460 14.230 ;
        RECT 0.320 17.660 12.460 17.980 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.310 0.310 12.470 0.650 ;
      RECT 0.310 0.650 0.650 20.650 ;
      RECT 12.130 0.650 12.470 20.650 ;
      RECT 4.165 1.585 4.335 5.315 ;
      RECT 8.445 1.585 8.615 5.315 ;
      RECT 4.525 5.640 8.255 5.810 ;
      RECT 4.165 7.745 4.335 8.075 ;
      RECT 8.445 7.745 8.615 8.075 ;
      RECT 4.525 8.310 8.255 8.480 ;
      RECT 5.665 10.415 5.835 10.745 ;
      RECT 6.945 10.415 7.115 10.745 ;
      RECT 5.885 10.980 6.895 11.150 ;
      RECT 2.405 15.035 2.575 16.045 ;
      RECT 3.185 15.035 3.355 16.045 ;
      RECT 3.965 15.035 4.135 16.045 ;
      RECT 4.745 15.035 4.915 16.045 ;
      RECT 5.525 15.035 5.695 16.045 ;
      RECT 6.305 15.035 6.475 16.045 ;
      RECT 7.085 15.035 7.255 16.045 ;
      RECT 7.865 15.035 8.035 16.045 ;
      RECT 8.645 15.035 8.815 16.045 ;
      RECT 9.425 15.035 9.595 16.045 ;
      RECT 10.205 15.035 10.375 16.045 ;
      RECT 2.715 16.230 3.045 16.400 ;
      RECT 3.495 16.230 3.825 16.400 ;
      RECT 4.275 16.230 4.605 16.400 ;
      RECT 5.055 16.230 5.385 16.400 ;
      RECT 5.835 16.230 6.165 16.400 ;
      RECT 6.615 16.230 6.945 16.400 ;
      RECT 7.395 16.230 7.725 16.400 ;
      RECT 8.175 16.230 8.505 16.400 ;
      RECT 8.955 16.230 9.285 16.400 ;
      RECT 9.735 16.230 10.065 16.400 ;
      RECT 0.310 20.650 12.470 20.990 ;
      RECT 0.700 22.320 12.080 22.660 ;
      RECT 0.700 22.660 1.040 39.045 ;
      RECT 11.740 22.660 12.080 39.045 ;
      RECT 2.795 26.945 2.965 28.975 ;
      RECT 3.575 26.945 3.745 28.975 ;
      RECT 4.355 26.945 4.525 28.975 ;
      RECT 5.135 26.945 5.305 28.975 ;
      RECT 5.915 26.945 6.085 28.975 ;
      RECT 6.695 26.945 6.865 28.975 ;
      RECT 7.475 26.945 7.645 28.975 ;
      RECT 8.255 26.945 8.425 28.975 ;
      RECT 9.035 26.945 9.205 28.975 ;
      RECT 9.815 26.945 9.985 28.975 ;
      RECT 3.105 29.195 3.435 29.365 ;
      RECT 3.885 29.195 4.215 29.365 ;
      RECT 4.665 29.195 4.995 29.365 ;
      RECT 5.445 29.195 5.775 29.365 ;
      RECT 6.225 29.195 6.555 29.365 ;
      RECT 7.005 29.195 7.335 29.365 ;
      RECT 7.785 29.195 8.115 29.365 ;
      RECT 8.565 29.195 8.895 29.365 ;
      RECT 9.345 29.195 9.675 29.365 ;
      RECT 5.665 34.800 5.835 35.130 ;
      RECT 6.945 34.800 7.115 35.130 ;
      RECT 5.885 35.410 6.895 35.580 ;
      RECT 4.165 37.515 4.335 37.845 ;
      RECT 8.445 37.515 8.615 37.845 ;
      RECT 4.525 38.125 8.255 38.295 ;
      RECT 0.700 39.045 12.080 39.385 ;
    LAYER met1 ;
      RECT 4.120 0.820 4.380 5.215 ;
      RECT 8.400 0.820 8.660 5.215 ;
      RECT 4.655 5.580 8.125 5.870 ;
      RECT 6.260 5.870 6.520 6.390 ;
      RECT 1.730 6.070 1.990 11.730 ;
      RECT 8.400 6.570 8.660 8.055 ;
      RECT 4.120 7.070 4.380 8.055 ;
      RECT 4.655 8.250 8.125 8.540 ;
      RECT 6.260 8.540 6.520 9.060 ;
      RECT 10.790 8.740 11.050 19.480 ;
      RECT 6.900 9.240 7.160 10.725 ;
      RECT 1.290 9.740 1.550 18.980 ;
      RECT 5.620 9.740 5.880 10.725 ;
      RECT 6.095 10.920 6.685 11.210 ;
      RECT 6.260 11.210 6.520 11.730 ;
      RECT 9.380 11.910 9.640 15.865 ;
      RECT 7.040 12.410 7.300 15.865 ;
      RECT 8.600 12.410 8.860 15.865 ;
      RECT 11.230 12.410 11.490 20.480 ;
      RECT 0.850 12.910 1.110 19.980 ;
      RECT 6.260 12.910 6.520 15.865 ;
      RECT 4.700 13.410 4.960 15.865 ;
      RECT 3.140 13.910 3.400 15.865 ;
      RECT 5.480 13.910 5.740 15.865 ;
      RECT 7.820 13.910 8.080 15.865 ;
      RECT 10.160 13.910 10.420 15.865 ;
      RECT 2.360 14.410 2.620 15.865 ;
      RECT 3.920 14.410 4.180 15.865 ;
      RECT 11.670 14.410 11.930 18.480 ;
      RECT 2.750 16.170 3.010 16.980 ;
      RECT 3.530 16.170 3.790 17.480 ;
      RECT 4.310 16.170 4.570 17.980 ;
      RECT 5.090 16.170 5.350 18.480 ;
      RECT 5.870 16.170 6.130 18.980 ;
      RECT 6.650 16.170 6.910 17.980 ;
      RECT 7.430 16.170 7.690 19.480 ;
      RECT 8.210 16.170 8.470 19.980 ;
      RECT 8.990 16.170 9.250 17.980 ;
      RECT 9.770 16.170 10.030 20.480 ;
      RECT 8.990 22.830 9.250 28.825 ;
      RECT 2.120 23.330 2.380 33.445 ;
      RECT 8.210 23.330 8.470 28.825 ;
      RECT 7.430 23.830 7.690 28.825 ;
      RECT 5.870 24.330 6.130 28.825 ;
      RECT 10.400 24.330 10.660 32.945 ;
      RECT 1.680 24.830 1.940 38.875 ;
      RECT 5.090 24.830 5.350 28.825 ;
      RECT 4.310 25.330 4.570 28.825 ;
      RECT 6.650 25.330 6.910 28.825 ;
      RECT 9.770 25.330 10.030 28.825 ;
      RECT 3.530 25.830 3.790 28.825 ;
      RECT 2.750 26.330 3.010 28.825 ;
      RECT 10.840 26.330 11.100 30.945 ;
      RECT 3.140 29.135 3.400 29.945 ;
      RECT 3.920 29.135 4.180 30.445 ;
      RECT 4.700 29.135 4.960 30.945 ;
      RECT 5.480 29.135 5.740 31.445 ;
      RECT 6.260 29.135 6.520 31.945 ;
      RECT 7.040 29.135 7.300 32.445 ;
      RECT 7.820 29.135 8.080 32.945 ;
      RECT 8.600 29.135 8.860 31.445 ;
      RECT 9.380 29.135 9.640 33.445 ;
      RECT 1.240 31.625 1.500 34.445 ;
      RECT 6.900 33.625 7.160 35.110 ;
      RECT 5.620 34.125 5.880 35.110 ;
      RECT 6.095 35.350 6.685 35.640 ;
      RECT 6.260 35.640 6.520 36.160 ;
      RECT 11.280 35.840 11.540 37.160 ;
      RECT 8.400 36.340 8.660 37.825 ;
      RECT 4.120 36.840 4.380 37.825 ;
      RECT 4.655 38.065 8.125 38.355 ;
      RECT 6.260 38.355 6.520 38.875 ;
    LAYER met2 ;
      RECT 1.700 6.070 6.550 6.390 ;
      RECT 1.700 7.070 4.410 7.390 ;
      RECT 6.230 8.740 11.080 9.060 ;
      RECT 1.260 9.740 5.910 10.060 ;
      RECT 1.700 11.410 6.550 11.730 ;
      RECT 5.575 11.910 5.600 12.230 ;
      RECT 0.820 12.910 6.550 13.230 ;
      RECT 4.670 13.410 11.080 13.730 ;
      RECT 2.330 14.410 11.960 14.730 ;
      RECT 8.440 16.660 8.465 16.980 ;
      RECT 9.070 17.160 9.095 17.480 ;
      RECT 5.060 18.160 11.960 18.480 ;
      RECT 1.260 18.660 6.160 18.980 ;
      RECT 4.315 19.160 11.080 19.480 ;
      RECT 0.820 19.660 8.500 19.980 ;
      RECT 6.205 20.160 6.230 20.480 ;
      RECT 5.575 22.830 5.600 23.150 ;
      RECT 7.400 23.830 7.720 24.150 ;
      RECT 5.840 24.330 10.690 24.650 ;
      RECT 1.650 24.830 5.380 25.150 ;
      RECT 3.500 25.830 3.820 26.150 ;
      RECT 2.720 26.330 11.130 26.650 ;
      RECT 9.070 29.625 9.095 29.945 ;
      RECT 8.440 30.125 8.465 30.445 ;
      RECT 4.670 30.625 11.130 30.945 ;
      RECT 1.210 31.625 6.550 31.945 ;
      RECT 1.650 32.125 7.330 32.445 ;
      RECT 7.790 32.625 10.690 32.945 ;
      RECT 1.210 34.125 5.910 34.445 ;
      RECT 3.685 35.840 11.570 36.160 ;
      RECT 4.090 36.840 11.570 37.160 ;
      RECT 1.650 38.555 6.550 38.875 ;
    LAYER met3 ;
      RECT 3.705 11.405 4.035 36.165 ;
      RECT 5.595 11.905 5.925 23.155 ;
      RECT 8.115 16.655 8.445 30.450 ;
      RECT 8.745 17.155 9.075 29.950 ;
      RECT 7.485 18.155 7.815 26.655 ;
      RECT 4.965 18.655 5.295 31.950 ;
      RECT 4.335 19.155 4.665 25.155 ;
      RECT 6.855 19.655 7.185 24.655 ;
      RECT 6.225 20.155 6.555 23.655 ;
  END
END pulse_w0p42_l4_c4_n1_p2_l0p5

END LIBRARY
