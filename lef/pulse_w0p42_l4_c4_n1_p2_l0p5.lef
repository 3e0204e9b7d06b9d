VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pulse_w0p42_l4_c4_n1_p2_l0p5
  CLASS BLOCK ;
  FOREIGN pulse_w0p42_l4_c4_n1_p2_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.000 BY 31.015 ;
  PIN clk
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.060 8.740 8.740 9.060 ;
        RECT 4.115 14.990 8.740 15.310 ;
        RECT 1.210 26.455 6.550 26.775 ;
        RECT 1.210 29.670 5.380 29.990 ;
    END
  END clk
  PIN equalise
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.260 9.740 6.550 10.060 ;
        RECT 1.260 15.990 7.720 16.310 ;
        RECT 2.090 19.660 5.695 19.980 ;
        RECT 2.090 26.955 7.330 27.275 ;
    END
  END equalise
  PIN equaliseb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.745 9.240 7.330 9.560 ;
        RECT 4.745 18.660 7.720 18.980 ;
    END
  END equaliseb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.700 18.150 9.300 18.490 ;
        RECT 0.700 18.490 1.040 30.160 ;
        RECT 8.960 18.490 9.300 30.160 ;
        RECT 0.700 30.160 9.300 30.500 ;
      LAYER met2 ;
        RECT 0.710 20.660 9.290 20.980 ;
        RECT 0.710 25.455 9.290 25.775 ;
        RECT 0.710 27.455 9.290 27.775 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.310 0.310 9.690 0.650 ;
        RECT 0.310 0.650 0.650 16.480 ;
        RECT 9.350 0.650 9.690 16.480 ;
        RECT 0.310 16.480 9.690 16.820 ;
      LAYER met2 ;
        RECT 0.320 0.820 9.680 1.140 ;
        RECT 0.320 6.570 9.680 6.890 ;
        RECT 0.320 10.740 9.680 11.060 ;
        RECT 0.320 14.490 9.680 14.810 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.310 0.310 9.690 0.650 ;
      RECT 0.310 0.650 0.650 16.480 ;
      RECT 9.350 0.650 9.690 16.480 ;
      RECT 2.995 1.585 3.165 5.315 ;
      RECT 7.275 1.585 7.445 5.315 ;
      RECT 3.355 5.640 7.085 5.810 ;
      RECT 2.995 7.745 3.165 8.075 ;
      RECT 7.275 7.745 7.445 8.075 ;
      RECT 3.355 8.310 7.085 8.480 ;
      RECT 2.405 11.865 2.575 12.875 ;
      RECT 3.185 11.865 3.355 12.875 ;
      RECT 3.965 11.865 4.135 12.875 ;
      RECT 4.745 11.865 4.915 12.875 ;
      RECT 5.525 11.865 5.695 12.875 ;
      RECT 6.305 11.865 6.475 12.875 ;
      RECT 7.085 11.865 7.255 12.875 ;
      RECT 7.865 11.865 8.035 12.875 ;
      RECT 2.715 13.060 3.045 13.230 ;
      RECT 3.495 13.060 3.825 13.230 ;
      RECT 4.275 13.060 4.605 13.230 ;
      RECT 5.055 13.060 5.385 13.230 ;
      RECT 5.835 13.060 6.165 13.230 ;
      RECT 6.615 13.060 6.945 13.230 ;
      RECT 7.395 13.060 7.725 13.230 ;
      RECT 0.310 16.480 9.690 16.820 ;
      RECT 0.700 18.150 9.300 18.490 ;
      RECT 0.700 18.490 1.040 30.160 ;
      RECT 8.960 18.490 9.300 30.160 ;
      RECT 2.795 21.775 2.965 23.805 ;
      RECT 3.575 21.775 3.745 23.805 ;
      RECT 4.355 21.775 4.525 23.805 ;
      RECT 5.135 21.775 5.305 23.805 ;
      RECT 5.915 21.775 6.085 23.805 ;
      RECT 6.695 21.775 6.865 23.805 ;
      RECT 7.475 21.775 7.645 23.805 ;
      RECT 3.105 24.025 3.435 24.195 ;
      RECT 3.885 24.025 4.215 24.195 ;
      RECT 4.665 24.025 4.995 24.195 ;
      RECT 5.445 24.025 5.775 24.195 ;
      RECT 6.225 24.025 6.555 24.195 ;
      RECT 7.005 24.025 7.335 24.195 ;
      RECT 2.995 28.630 3.165 28.960 ;
      RECT 7.275 28.630 7.445 28.960 ;
      RECT 3.355 29.240 7.085 29.410 ;
      RECT 0.700 30.160 9.300 30.500 ;
    LAYER met1 ;
      RECT 2.950 0.820 3.210 5.215 ;
      RECT 7.230 0.820 7.490 5.215 ;
      RECT 3.485 5.580 6.955 5.870 ;
      RECT 5.090 5.870 5.350 6.390 ;
      RECT 1.730 6.070 1.990 13.810 ;
      RECT 7.230 6.570 7.490 8.055 ;
      RECT 2.950 7.070 3.210 8.055 ;
      RECT 3.485 8.250 6.955 8.540 ;
      RECT 5.090 8.540 5.350 9.060 ;
      RECT 8.450 8.740 8.710 15.310 ;
      RECT 7.040 9.240 7.300 12.695 ;
      RECT 1.290 9.740 1.550 16.310 ;
      RECT 4.700 9.740 4.960 12.695 ;
      RECT 6.260 9.740 6.520 12.695 ;
      RECT 3.920 10.240 4.180 12.695 ;
      RECT 8.890 10.240 9.150 15.810 ;
      RECT 3.140 10.740 3.400 12.695 ;
      RECT 5.480 10.740 5.740 12.695 ;
      RECT 7.820 10.740 8.080 12.695 ;
      RECT 0.850 11.240 1.110 14.310 ;
      RECT 2.360 11.240 2.620 12.695 ;
      RECT 2.750 13.000 3.010 13.810 ;
      RECT 3.530 13.000 3.790 14.310 ;
      RECT 4.310 13.000 4.570 14.810 ;
      RECT 5.090 13.000 5.350 15.310 ;
      RECT 5.870 13.000 6.130 15.810 ;
      RECT 6.650 13.000 6.910 14.810 ;
      RECT 7.430 13.000 7.690 16.310 ;
      RECT 7.430 18.660 7.690 23.655 ;
      RECT 5.870 19.160 6.130 23.655 ;
      RECT 2.120 19.660 2.380 27.275 ;
      RECT 5.090 19.660 5.350 23.655 ;
      RECT 4.310 20.160 4.570 23.655 ;
      RECT 8.060 20.160 8.320 26.275 ;
      RECT 3.530 20.660 3.790 23.655 ;
      RECT 6.650 20.660 6.910 23.655 ;
      RECT 1.680 21.160 1.940 25.275 ;
      RECT 2.750 21.160 3.010 23.655 ;
      RECT 3.140 23.965 3.400 24.775 ;
      RECT 3.920 23.965 4.180 25.275 ;
      RECT 4.700 23.965 4.960 25.775 ;
      RECT 5.480 23.965 5.740 26.275 ;
      RECT 6.260 23.965 6.520 26.775 ;
      RECT 7.040 23.965 7.300 27.275 ;
      RECT 8.500 24.455 8.760 28.275 ;
      RECT 1.240 26.455 1.500 29.990 ;
      RECT 7.230 27.455 7.490 28.940 ;
      RECT 2.950 27.955 3.210 28.940 ;
      RECT 3.485 29.180 6.955 29.470 ;
      RECT 5.090 29.470 5.350 29.990 ;
    LAYER met2 ;
      RECT 1.700 6.070 5.380 6.390 ;
      RECT 1.700 7.070 3.240 7.390 ;
      RECT 4.720 9.240 4.745 9.560 ;
      RECT 3.890 10.240 9.180 10.560 ;
      RECT 0.820 11.240 2.650 11.560 ;
      RECT 1.700 13.490 3.830 13.810 ;
      RECT 0.820 13.990 6.980 14.310 ;
      RECT 4.090 14.990 4.115 15.310 ;
      RECT 5.840 15.490 9.180 15.810 ;
      RECT 4.720 18.660 4.745 18.980 ;
      RECT 5.840 19.160 6.160 19.480 ;
      RECT 5.695 19.660 5.720 19.980 ;
      RECT 4.280 20.160 8.350 20.480 ;
      RECT 1.650 21.160 6.980 21.480 ;
      RECT 3.110 24.455 8.790 24.775 ;
      RECT 1.650 24.955 4.210 25.275 ;
      RECT 5.450 25.955 8.350 26.275 ;
      RECT 2.920 27.955 8.790 28.275 ;
    LAYER met3 ;
      RECT 4.740 9.235 5.070 18.985 ;
      RECT 3.480 13.485 3.810 24.780 ;
      RECT 6.630 13.985 6.960 21.485 ;
      RECT 4.110 14.985 4.440 26.780 ;
      RECT 6.000 15.485 6.330 20.485 ;
      RECT 5.370 15.985 5.700 19.985 ;
  END
END pulse_w0p42_l4_c4_n1_p2_l0p5

END LIBRARY
