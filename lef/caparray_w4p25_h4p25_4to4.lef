VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO caparray_w4p25_h4p25_4to4
  CLASS BLOCK ;
  FOREIGN caparray_w4p25_h4p25_4to4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 48.575 BY 39.120 ;
  PIN top1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.885 36.685 31.745 37.065 ;
    END
  END top1
  PIN bot1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.720 1.955 2.090 12.105 ;
        RECT 46.490 1.955 46.860 20.625 ;
    END
  END bot1
  PIN top2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.515 37.365 31.115 37.745 ;
    END
  END top2
  PIN bot2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.210 1.325 1.580 20.625 ;
        RECT 47.000 1.325 47.370 12.105 ;
    END
  END bot2
  PIN dummy
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.700 0.695 1.070 38.420 ;
        RECT 47.510 0.695 47.880 29.775 ;
      LAYER met3 ;
        RECT 0.695 38.045 39.325 38.425 ;
    END
  END dummy
  PIN sub
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 48.390 0.525 ;
        RECT 0.185 0.525 0.525 38.595 ;
        RECT 48.050 0.525 48.390 38.935 ;
        RECT 0.185 38.595 48.050 38.935 ;
    END
  END sub
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 48.390 0.525 ;
      RECT 0.185 0.525 0.525 38.595 ;
      RECT 48.050 0.525 48.390 38.935 ;
      RECT 0.185 38.595 48.050 38.935 ;
    LAYER met3 ;
      RECT 0.720 0.715 47.860 1.045 ;
      RECT 1.230 1.345 47.350 1.675 ;
      RECT 1.740 1.975 46.840 2.305 ;
      RECT 0.720 2.605 20.650 2.935 ;
      RECT 20.650 2.605 20.980 5.395 ;
      RECT 27.600 2.605 27.930 5.395 ;
      RECT 27.930 2.605 47.860 2.935 ;
      RECT 0.720 3.235 13.700 3.565 ;
      RECT 13.700 3.235 14.030 5.395 ;
      RECT 34.550 3.235 34.880 5.395 ;
      RECT 34.880 3.235 47.860 3.565 ;
      RECT 0.720 3.865 6.750 4.195 ;
      RECT 6.750 3.865 7.080 5.395 ;
      RECT 41.500 3.865 41.830 5.395 ;
      RECT 41.830 3.865 47.860 4.195 ;
      RECT 4.650 5.395 9.180 9.925 ;
      RECT 11.600 5.395 16.130 9.925 ;
      RECT 18.550 5.395 23.080 9.925 ;
      RECT 25.500 5.395 30.030 9.925 ;
      RECT 32.450 5.395 36.980 9.925 ;
      RECT 39.400 5.395 43.930 9.925 ;
      RECT 1.740 11.125 20.650 11.455 ;
      RECT 20.650 11.125 20.980 13.915 ;
      RECT 27.600 11.125 27.930 13.915 ;
      RECT 27.930 11.125 47.350 11.455 ;
      RECT 1.740 11.755 13.700 12.085 ;
      RECT 13.700 11.755 14.030 13.915 ;
      RECT 34.550 11.755 34.880 13.915 ;
      RECT 34.880 11.755 47.350 12.085 ;
      RECT 0.720 12.385 6.750 12.715 ;
      RECT 6.750 12.385 7.080 13.915 ;
      RECT 41.500 12.385 41.830 13.915 ;
      RECT 41.830 12.385 47.860 12.715 ;
      RECT 4.650 13.915 9.180 18.445 ;
      RECT 11.600 13.915 16.130 18.445 ;
      RECT 18.550 13.915 23.080 18.445 ;
      RECT 25.500 13.915 30.030 18.445 ;
      RECT 32.450 13.915 36.980 18.445 ;
      RECT 39.400 13.915 43.930 18.445 ;
      RECT 1.230 19.645 20.650 19.975 ;
      RECT 20.650 19.645 20.980 22.435 ;
      RECT 27.600 19.645 27.930 22.435 ;
      RECT 27.930 19.645 46.840 19.975 ;
      RECT 1.230 20.275 13.700 20.605 ;
      RECT 13.700 20.275 14.030 22.435 ;
      RECT 34.550 20.275 34.880 22.435 ;
      RECT 34.880 20.275 46.840 20.605 ;
      RECT 0.720 20.905 6.750 21.235 ;
      RECT 6.750 20.905 7.080 22.435 ;
      RECT 41.500 20.905 41.830 22.435 ;
      RECT 41.830 20.905 47.860 21.235 ;
      RECT 4.650 22.435 9.180 26.965 ;
      RECT 11.600 22.435 16.130 26.965 ;
      RECT 18.550 22.435 23.080 26.965 ;
      RECT 25.500 22.435 30.030 26.965 ;
      RECT 32.450 22.435 36.980 26.965 ;
      RECT 39.400 22.435 43.930 26.965 ;
      RECT 0.720 28.165 20.650 28.495 ;
      RECT 20.650 28.165 20.980 30.955 ;
      RECT 27.600 28.165 27.930 30.955 ;
      RECT 27.930 28.165 47.860 28.495 ;
      RECT 0.720 28.795 13.700 29.125 ;
      RECT 13.700 28.795 14.030 30.955 ;
      RECT 34.550 28.795 34.880 30.955 ;
      RECT 34.880 28.795 47.860 29.125 ;
      RECT 0.720 29.425 6.750 29.755 ;
      RECT 6.750 29.425 7.080 30.955 ;
      RECT 41.500 29.425 41.830 30.955 ;
      RECT 41.830 29.425 47.860 29.755 ;
      RECT 4.650 30.955 9.180 35.485 ;
      RECT 11.600 30.955 16.130 35.485 ;
      RECT 18.550 30.955 23.080 35.485 ;
      RECT 25.500 30.955 30.030 35.485 ;
      RECT 32.450 30.955 36.980 35.485 ;
      RECT 39.400 30.955 43.930 35.485 ;
    LAYER met4 ;
      RECT 4.950 5.695 8.880 9.625 ;
      RECT 11.900 5.695 15.830 9.625 ;
      RECT 18.850 5.695 22.780 9.625 ;
      RECT 25.800 5.695 29.730 9.625 ;
      RECT 32.750 5.695 36.680 9.625 ;
      RECT 39.700 5.695 43.630 9.625 ;
      RECT 2.330 7.495 4.950 7.825 ;
      RECT 9.280 7.495 11.900 7.825 ;
      RECT 16.230 7.495 18.850 7.825 ;
      RECT 23.180 7.495 25.800 7.825 ;
      RECT 30.130 7.495 32.750 7.825 ;
      RECT 37.080 7.495 39.700 7.825 ;
      RECT 2.330 7.825 2.660 38.400 ;
      RECT 9.280 7.825 9.610 38.400 ;
      RECT 16.230 7.825 16.560 38.400 ;
      RECT 23.180 7.825 23.510 38.400 ;
      RECT 30.130 7.825 30.460 38.400 ;
      RECT 37.080 7.825 37.410 38.400 ;
      RECT 4.950 14.215 8.880 18.145 ;
      RECT 11.900 14.215 15.830 18.145 ;
      RECT 18.850 14.215 22.780 18.145 ;
      RECT 25.800 14.215 29.730 18.145 ;
      RECT 32.750 14.215 36.680 18.145 ;
      RECT 39.700 14.215 43.630 18.145 ;
      RECT 2.960 16.015 4.950 16.345 ;
      RECT 9.910 16.015 11.900 16.345 ;
      RECT 16.860 16.015 18.850 16.345 ;
      RECT 23.810 16.015 25.800 16.345 ;
      RECT 30.760 16.015 32.750 16.345 ;
      RECT 37.710 16.015 39.700 16.345 ;
      RECT 2.960 16.345 3.290 38.400 ;
      RECT 9.910 16.345 10.240 37.040 ;
      RECT 16.860 16.345 17.190 37.040 ;
      RECT 23.810 16.345 24.140 37.720 ;
      RECT 30.760 16.345 31.090 37.720 ;
      RECT 37.710 16.345 38.040 38.400 ;
      RECT 4.950 22.735 8.880 26.665 ;
      RECT 11.900 22.735 15.830 26.665 ;
      RECT 18.850 22.735 22.780 26.665 ;
      RECT 25.800 22.735 29.730 26.665 ;
      RECT 32.750 22.735 36.680 26.665 ;
      RECT 39.700 22.735 43.630 26.665 ;
      RECT 3.590 24.535 4.950 24.865 ;
      RECT 10.540 24.535 11.900 24.865 ;
      RECT 17.490 24.535 18.850 24.865 ;
      RECT 24.440 24.535 25.800 24.865 ;
      RECT 31.390 24.535 32.750 24.865 ;
      RECT 38.340 24.535 39.700 24.865 ;
      RECT 3.590 24.865 3.920 38.400 ;
      RECT 10.540 24.865 10.870 37.720 ;
      RECT 17.490 24.865 17.820 37.720 ;
      RECT 24.440 24.865 24.770 37.040 ;
      RECT 31.390 24.865 31.720 37.040 ;
      RECT 38.340 24.865 38.670 38.400 ;
      RECT 4.950 31.255 8.880 35.185 ;
      RECT 11.900 31.255 15.830 35.185 ;
      RECT 18.850 31.255 22.780 35.185 ;
      RECT 25.800 31.255 29.730 35.185 ;
      RECT 32.750 31.255 36.680 35.185 ;
      RECT 39.700 31.255 43.630 35.185 ;
      RECT 4.220 33.055 4.950 33.385 ;
      RECT 11.170 33.055 11.900 33.385 ;
      RECT 18.120 33.055 18.850 33.385 ;
      RECT 25.070 33.055 25.800 33.385 ;
      RECT 32.020 33.055 32.750 33.385 ;
      RECT 38.970 33.055 39.700 33.385 ;
      RECT 4.220 33.385 4.550 38.400 ;
      RECT 11.170 33.385 11.500 38.400 ;
      RECT 18.120 33.385 18.450 38.400 ;
      RECT 25.070 33.385 25.400 38.400 ;
      RECT 32.020 33.385 32.350 38.400 ;
      RECT 38.970 33.385 39.300 38.400 ;
  END
END caparray_w4p25_h4p25_4to4

END LIBRARY
