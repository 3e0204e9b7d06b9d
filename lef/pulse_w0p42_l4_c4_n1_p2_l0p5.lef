VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pulse_w0p42_l4_c4_n1_p2_l0p5
  CLASS BLOCK ;
  FOREIGN pulse_w0p42_l4_c4_n1_p2_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 14.340 BY 36.515 ;
  PIN clk
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.720 14.490 9.220 14.810 ;
        RECT 4.280 28.955 9.220 29.275 ;
    END
  END clk
  PIN az
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.500 14.990 9.850 15.310 ;
        RECT 3.500 28.455 9.850 28.775 ;
    END
  END az
  PIN equalise
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.260 9.740 10.450 10.060 ;
        RECT 1.260 18.490 11.620 18.810 ;
        RECT 2.480 22.160 8.890 22.480 ;
        RECT 2.480 32.455 10.840 32.775 ;
    END
  END equalise
  PIN equaliseb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.750 9.240 11.230 9.560 ;
        RECT 5.750 21.160 11.230 21.480 ;
    END
  END equaliseb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.090 20.650 13.250 20.990 ;
        RECT 1.090 20.990 1.430 35.660 ;
        RECT 12.910 20.990 13.250 35.660 ;
        RECT 1.090 35.660 13.250 36.000 ;
      LAYER met2 ;
        RECT 1.100 24.160 13.240 24.480 ;
        RECT 1.100 29.955 13.240 30.275 ;
        RECT 1.100 32.955 13.240 33.275 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.310 0.310 14.030 0.650 ;
        RECT 0.310 0.650 0.650 18.980 ;
        RECT 13.690 0.650 14.030 18.980 ;
        RECT 0.310 18.980 14.030 19.320 ;
      LAYER met2 ;
        RECT 0.320 0.820 14.020 1.140 ;
        RECT 0.320 6.570 14.020 6.890 ;
        RECT 0.320 11.740 14.020 12.060 ;
        RECT 0.320 15.490 14.020 15.810 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.310 0.310 14.030 0.650 ;
      RECT 0.310 0.650 0.650 18.980 ;
      RECT 13.690 0.650 14.030 18.980 ;
      RECT 4.945 1.585 5.115 5.315 ;
      RECT 9.225 1.585 9.395 5.315 ;
      RECT 5.305 5.640 9.035 5.810 ;
      RECT 4.945 7.745 5.115 8.075 ;
      RECT 9.225 7.745 9.395 8.075 ;
      RECT 5.305 8.310 9.035 8.480 ;
      RECT 2.405 12.865 2.575 13.875 ;
      RECT 3.185 12.865 3.355 13.875 ;
      RECT 3.965 12.865 4.135 13.875 ;
      RECT 4.745 12.865 4.915 13.875 ;
      RECT 5.525 12.865 5.695 13.875 ;
      RECT 6.305 12.865 6.475 13.875 ;
      RECT 7.085 12.865 7.255 13.875 ;
      RECT 7.865 12.865 8.035 13.875 ;
      RECT 8.645 12.865 8.815 13.875 ;
      RECT 9.425 12.865 9.595 13.875 ;
      RECT 10.205 12.865 10.375 13.875 ;
      RECT 10.985 12.865 11.155 13.875 ;
      RECT 11.765 12.865 11.935 13.875 ;
      RECT 2.715 14.060 3.045 14.230 ;
      RECT 3.495 14.060 3.825 14.230 ;
      RECT 4.275 14.060 4.605 14.230 ;
      RECT 5.055 14.060 5.385 14.230 ;
      RECT 5.835 14.060 6.165 14.230 ;
      RECT 6.615 14.060 6.945 14.230 ;
      RECT 7.395 14.060 7.725 14.230 ;
      RECT 8.175 14.060 8.505 14.230 ;
      RECT 8.955 14.060 9.285 14.230 ;
      RECT 9.735 14.060 10.065 14.230 ;
      RECT 10.515 14.060 10.845 14.230 ;
      RECT 11.295 14.060 11.625 14.230 ;
      RECT 0.310 18.980 14.030 19.320 ;
      RECT 1.090 20.650 13.250 20.990 ;
      RECT 1.090 20.990 1.430 35.660 ;
      RECT 12.910 20.990 13.250 35.660 ;
      RECT 3.185 25.775 3.355 27.805 ;
      RECT 3.965 25.775 4.135 27.805 ;
      RECT 4.745 25.775 4.915 27.805 ;
      RECT 5.525 25.775 5.695 27.805 ;
      RECT 6.305 25.775 6.475 27.805 ;
      RECT 7.085 25.775 7.255 27.805 ;
      RECT 7.865 25.775 8.035 27.805 ;
      RECT 8.645 25.775 8.815 27.805 ;
      RECT 9.425 25.775 9.595 27.805 ;
      RECT 10.205 25.775 10.375 27.805 ;
      RECT 10.985 25.775 11.155 27.805 ;
      RECT 3.495 28.025 3.825 28.195 ;
      RECT 4.275 28.025 4.605 28.195 ;
      RECT 5.055 28.025 5.385 28.195 ;
      RECT 5.835 28.025 6.165 28.195 ;
      RECT 6.615 28.025 6.945 28.195 ;
      RECT 7.395 28.025 7.725 28.195 ;
      RECT 8.175 28.025 8.505 28.195 ;
      RECT 8.955 28.025 9.285 28.195 ;
      RECT 9.735 28.025 10.065 28.195 ;
      RECT 10.515 28.025 10.845 28.195 ;
      RECT 4.945 34.130 5.115 34.460 ;
      RECT 9.225 34.130 9.395 34.460 ;
      RECT 5.305 34.740 9.035 34.910 ;
      RECT 1.090 35.660 13.250 36.000 ;
    LAYER met1 ;
      RECT 4.900 0.820 5.160 5.215 ;
      RECT 9.180 0.820 9.440 5.215 ;
      RECT 5.435 5.580 8.905 5.870 ;
      RECT 7.040 5.870 7.300 6.390 ;
      RECT 1.730 6.070 1.990 16.810 ;
      RECT 9.180 6.570 9.440 8.055 ;
      RECT 4.900 7.070 5.160 8.055 ;
      RECT 5.435 8.250 8.905 8.540 ;
      RECT 7.040 8.540 7.300 9.060 ;
      RECT 12.350 8.740 12.610 17.810 ;
      RECT 10.940 9.240 11.200 13.695 ;
      RECT 1.290 9.740 1.550 18.810 ;
      RECT 8.600 9.740 8.860 13.695 ;
      RECT 10.160 9.740 10.420 13.695 ;
      RECT 7.040 10.240 7.300 13.695 ;
      RECT 12.790 10.240 13.050 18.310 ;
      RECT 0.850 10.740 1.110 17.310 ;
      RECT 6.260 10.740 6.520 13.695 ;
      RECT 4.700 11.240 4.960 13.695 ;
      RECT 3.140 11.740 3.400 13.695 ;
      RECT 5.480 11.740 5.740 13.695 ;
      RECT 7.820 11.740 8.080 13.695 ;
      RECT 9.380 11.740 9.640 13.695 ;
      RECT 11.720 11.740 11.980 13.695 ;
      RECT 2.360 12.240 2.620 13.695 ;
      RECT 3.920 12.240 4.180 13.695 ;
      RECT 13.230 12.240 13.490 16.310 ;
      RECT 2.750 14.000 3.010 14.810 ;
      RECT 3.530 14.000 3.790 15.310 ;
      RECT 4.310 14.000 4.570 15.810 ;
      RECT 5.090 14.000 5.350 16.310 ;
      RECT 5.870 14.000 6.130 16.810 ;
      RECT 6.650 14.000 6.910 15.810 ;
      RECT 7.430 14.000 7.690 17.310 ;
      RECT 8.210 14.000 8.470 15.810 ;
      RECT 8.990 14.000 9.250 17.810 ;
      RECT 9.770 14.000 10.030 18.310 ;
      RECT 10.550 14.000 10.810 15.810 ;
      RECT 11.330 14.000 11.590 18.810 ;
      RECT 10.940 21.160 11.200 27.655 ;
      RECT 9.380 21.660 9.640 27.655 ;
      RECT 2.510 22.160 2.770 32.775 ;
      RECT 8.600 22.160 8.860 27.655 ;
      RECT 7.820 22.660 8.080 27.655 ;
      RECT 11.570 22.660 11.830 31.775 ;
      RECT 2.070 23.160 2.330 31.275 ;
      RECT 6.260 23.160 6.520 27.655 ;
      RECT 5.480 23.660 5.740 27.655 ;
      RECT 12.010 23.660 12.270 35.490 ;
      RECT 4.700 24.160 4.960 27.655 ;
      RECT 7.040 24.160 7.300 27.655 ;
      RECT 10.160 24.160 10.420 27.655 ;
      RECT 3.920 24.660 4.180 27.655 ;
      RECT 1.630 25.160 1.890 29.775 ;
      RECT 3.140 25.160 3.400 27.655 ;
      RECT 3.530 27.965 3.790 28.775 ;
      RECT 4.310 27.965 4.570 29.275 ;
      RECT 5.090 27.965 5.350 29.775 ;
      RECT 5.870 27.965 6.130 30.275 ;
      RECT 6.650 27.965 6.910 30.775 ;
      RECT 7.430 27.965 7.690 31.275 ;
      RECT 8.210 27.965 8.470 30.275 ;
      RECT 8.990 27.965 9.250 31.775 ;
      RECT 9.770 27.965 10.030 32.275 ;
      RECT 10.550 27.965 10.810 32.775 ;
      RECT 12.450 30.455 12.710 33.775 ;
      RECT 9.180 32.955 9.440 34.440 ;
      RECT 4.900 33.455 5.160 34.440 ;
      RECT 5.435 34.680 8.905 34.970 ;
      RECT 7.040 34.970 7.300 35.490 ;
    LAYER met2 ;
      RECT 1.700 6.070 7.330 6.390 ;
      RECT 1.700 7.070 5.190 7.390 ;
      RECT 7.010 8.740 12.640 9.060 ;
      RECT 5.725 9.240 5.750 9.560 ;
      RECT 7.010 10.240 13.080 10.560 ;
      RECT 0.820 10.740 6.550 11.060 ;
      RECT 4.670 11.240 12.640 11.560 ;
      RECT 2.330 12.240 13.520 12.560 ;
      RECT 9.220 14.490 9.245 14.810 ;
      RECT 9.850 14.990 9.875 15.310 ;
      RECT 5.060 15.990 13.520 16.310 ;
      RECT 1.700 16.490 6.160 16.810 ;
      RECT 0.820 16.990 7.985 17.310 ;
      RECT 5.095 17.490 12.640 17.810 ;
      RECT 6.985 17.990 13.080 18.310 ;
      RECT 5.725 21.160 5.750 21.480 ;
      RECT 9.350 21.660 9.670 21.980 ;
      RECT 6.985 22.660 11.860 22.980 ;
      RECT 2.040 23.160 7.985 23.480 ;
      RECT 5.095 23.660 12.300 23.980 ;
      RECT 3.890 24.660 4.210 24.980 ;
      RECT 1.600 25.160 8.615 25.480 ;
      RECT 9.850 28.455 9.875 28.775 ;
      RECT 9.220 28.955 9.245 29.275 ;
      RECT 1.600 29.455 5.380 29.775 ;
      RECT 4.465 30.455 12.740 30.775 ;
      RECT 2.040 30.955 7.720 31.275 ;
      RECT 8.960 31.455 11.860 31.775 ;
      RECT 9.740 31.955 12.300 32.275 ;
      RECT 4.870 33.455 12.740 33.775 ;
      RECT 7.010 35.170 12.300 35.490 ;
    LAYER met3 ;
      RECT 5.745 9.235 6.075 21.485 ;
      RECT 8.895 14.485 9.225 29.280 ;
      RECT 9.525 14.985 9.855 28.780 ;
      RECT 8.265 15.985 8.595 25.485 ;
      RECT 4.485 16.485 4.815 30.780 ;
      RECT 7.635 16.985 7.965 23.485 ;
      RECT 5.115 17.485 5.445 23.985 ;
      RECT 7.005 17.985 7.335 22.985 ;
      RECT 6.375 18.485 6.705 22.485 ;
  END
END pulse_w0p42_l4_c4_n1_p2_l0p5

END LIBRARY
