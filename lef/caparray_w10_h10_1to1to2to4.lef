VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO caparray_w10_h10_1to1to2to4
  CLASS BLOCK ;
  FOREIGN caparray_w10_h10_1to1to2to4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 83.045 BY 63.480 ;
  PIN top1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 28.470 59.685 29.105 60.065 ;
    END
  END top1
  PIN bot1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.230 16.855 2.600 17.225 ;
    END
  END bot1
  PIN top2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 41.650 60.365 42.285 60.745 ;
    END
  END top2
  PIN bot2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 80.450 31.125 80.820 31.495 ;
    END
  END bot2
  PIN top3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 15.920 61.045 54.580 61.425 ;
    END
  END top3
  PIN bot3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.720 1.955 2.090 17.855 ;
        RECT 80.960 1.955 81.330 32.125 ;
    END
  END bot3
  PIN top4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 16.550 61.725 53.950 62.105 ;
    END
  END top4
  PIN bot4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.210 1.325 1.580 32.125 ;
        RECT 81.470 1.325 81.840 17.855 ;
    END
  END bot4
  PIN dummy
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.700 0.695 1.070 62.780 ;
        RECT 81.980 0.695 82.350 47.025 ;
      LAYER met3 ;
        RECT 0.695 62.405 67.760 62.785 ;
    END
  END dummy
  PIN sub
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.185 0.185 82.860 0.525 ;
        RECT 0.185 0.525 0.525 62.955 ;
        RECT 82.520 0.525 82.860 63.295 ;
        RECT 0.185 62.955 82.520 63.295 ;
    END
  END sub
  OBS
    LAYER li1 ;
      RECT 0.185 0.185 82.860 0.525 ;
      RECT 0.185 0.525 0.525 62.955 ;
      RECT 82.520 0.525 82.860 63.295 ;
      RECT 0.185 62.955 82.520 63.295 ;
    LAYER met3 ;
      RECT 0.720 0.715 82.330 1.045 ;
      RECT 1.230 1.345 81.820 1.675 ;
      RECT 1.740 1.975 81.310 2.305 ;
      RECT 0.720 2.605 35.085 2.935 ;
      RECT 35.085 2.605 35.415 5.395 ;
      RECT 47.635 2.605 47.965 5.395 ;
      RECT 47.965 2.605 82.330 2.935 ;
      RECT 0.720 3.235 22.535 3.565 ;
      RECT 22.535 3.235 22.865 5.395 ;
      RECT 60.185 3.235 60.515 5.395 ;
      RECT 60.515 3.235 82.330 3.565 ;
      RECT 0.720 3.865 10.315 4.195 ;
      RECT 72.735 3.865 73.065 5.395 ;
      RECT 73.065 3.865 82.330 4.195 ;
      RECT 9.985 4.195 10.315 5.395 ;
      RECT 5.010 5.395 15.290 15.675 ;
      RECT 17.560 5.395 27.840 15.675 ;
      RECT 30.110 5.395 40.390 15.675 ;
      RECT 42.660 5.395 52.940 15.675 ;
      RECT 55.210 5.395 65.490 15.675 ;
      RECT 67.760 5.395 78.040 15.675 ;
      RECT 2.250 16.875 35.085 17.205 ;
      RECT 35.085 16.875 35.415 19.665 ;
      RECT 47.635 16.875 47.965 19.665 ;
      RECT 47.965 16.875 81.820 17.205 ;
      RECT 1.740 17.505 22.535 17.835 ;
      RECT 22.535 17.505 22.865 19.665 ;
      RECT 60.185 17.505 60.515 19.665 ;
      RECT 60.515 17.505 81.820 17.835 ;
      RECT 0.720 18.135 10.315 18.465 ;
      RECT 72.735 18.135 73.065 19.665 ;
      RECT 73.065 18.135 82.330 18.465 ;
      RECT 9.985 18.465 10.315 19.665 ;
      RECT 5.010 19.665 15.290 29.945 ;
      RECT 17.560 19.665 27.840 29.945 ;
      RECT 30.110 19.665 40.390 29.945 ;
      RECT 42.660 19.665 52.940 29.945 ;
      RECT 55.210 19.665 65.490 29.945 ;
      RECT 67.760 19.665 78.040 29.945 ;
      RECT 1.230 31.145 35.085 31.475 ;
      RECT 35.085 31.145 35.415 33.935 ;
      RECT 47.635 31.145 47.965 33.935 ;
      RECT 47.965 31.145 80.800 31.475 ;
      RECT 1.230 31.775 22.535 32.105 ;
      RECT 22.535 31.775 22.865 33.935 ;
      RECT 60.185 31.775 60.515 33.935 ;
      RECT 60.515 31.775 81.310 32.105 ;
      RECT 0.720 32.405 10.315 32.735 ;
      RECT 72.735 32.405 73.065 33.935 ;
      RECT 73.065 32.405 82.330 32.735 ;
      RECT 9.985 32.735 10.315 33.935 ;
      RECT 5.010 33.935 15.290 44.215 ;
      RECT 17.560 33.935 27.840 44.215 ;
      RECT 30.110 33.935 40.390 44.215 ;
      RECT 42.660 33.935 52.940 44.215 ;
      RECT 55.210 33.935 65.490 44.215 ;
      RECT 67.760 33.935 78.040 44.215 ;
      RECT 0.720 45.415 35.085 45.745 ;
      RECT 35.085 45.415 35.415 48.205 ;
      RECT 47.635 45.415 47.965 48.205 ;
      RECT 47.965 45.415 82.330 45.745 ;
      RECT 0.720 46.045 22.535 46.375 ;
      RECT 22.535 46.045 22.865 48.205 ;
      RECT 60.185 46.045 60.515 48.205 ;
      RECT 60.515 46.045 82.330 46.375 ;
      RECT 0.720 46.675 10.315 47.005 ;
      RECT 72.735 46.675 73.065 48.205 ;
      RECT 73.065 46.675 82.330 47.005 ;
      RECT 9.985 47.005 10.315 48.205 ;
      RECT 5.010 48.205 15.290 58.485 ;
      RECT 17.560 48.205 27.840 58.485 ;
      RECT 30.110 48.205 40.390 58.485 ;
      RECT 42.660 48.205 52.940 58.485 ;
      RECT 55.210 48.205 65.490 58.485 ;
      RECT 67.760 48.205 78.040 58.485 ;
    LAYER met4 ;
      RECT 5.385 5.770 14.915 15.300 ;
      RECT 17.935 5.770 27.465 15.300 ;
      RECT 30.485 5.770 40.015 15.300 ;
      RECT 43.035 5.770 52.565 15.300 ;
      RECT 55.585 5.770 65.115 15.300 ;
      RECT 68.135 5.770 77.665 15.300 ;
      RECT 2.765 10.370 5.385 10.700 ;
      RECT 15.315 10.370 17.935 10.700 ;
      RECT 27.865 10.370 30.485 10.700 ;
      RECT 40.415 10.370 43.035 10.700 ;
      RECT 52.965 10.370 55.585 10.700 ;
      RECT 65.515 10.370 68.135 10.700 ;
      RECT 2.765 10.700 3.095 62.760 ;
      RECT 15.315 10.700 15.645 62.760 ;
      RECT 27.865 10.700 28.195 62.760 ;
      RECT 40.415 10.700 40.745 62.760 ;
      RECT 52.965 10.700 53.295 62.760 ;
      RECT 65.515 10.700 65.845 62.760 ;
      RECT 5.385 20.040 14.915 29.570 ;
      RECT 17.935 20.040 27.465 29.570 ;
      RECT 30.485 20.040 40.015 29.570 ;
      RECT 43.035 20.040 52.565 29.570 ;
      RECT 55.585 20.040 65.115 29.570 ;
      RECT 68.135 20.040 77.665 29.570 ;
      RECT 3.395 24.640 5.385 24.970 ;
      RECT 15.945 24.640 17.935 24.970 ;
      RECT 28.495 24.640 30.485 24.970 ;
      RECT 41.045 24.640 43.035 24.970 ;
      RECT 53.595 24.640 55.585 24.970 ;
      RECT 66.145 24.640 68.135 24.970 ;
      RECT 3.395 24.970 3.725 62.760 ;
      RECT 15.945 24.970 16.275 61.400 ;
      RECT 28.495 24.970 28.825 60.040 ;
      RECT 41.045 24.970 41.375 62.080 ;
      RECT 53.595 24.970 53.925 62.080 ;
      RECT 66.145 24.970 66.475 62.760 ;
      RECT 5.385 34.310 14.915 43.840 ;
      RECT 17.935 34.310 27.465 43.840 ;
      RECT 30.485 34.310 40.015 43.840 ;
      RECT 43.035 34.310 52.565 43.840 ;
      RECT 55.585 34.310 65.115 43.840 ;
      RECT 68.135 34.310 77.665 43.840 ;
      RECT 4.025 38.910 5.385 39.240 ;
      RECT 16.575 38.910 17.935 39.240 ;
      RECT 29.125 38.910 30.485 39.240 ;
      RECT 41.675 38.910 43.035 39.240 ;
      RECT 54.225 38.910 55.585 39.240 ;
      RECT 66.775 38.910 68.135 39.240 ;
      RECT 4.025 39.240 4.355 62.760 ;
      RECT 16.575 39.240 16.905 62.080 ;
      RECT 29.125 39.240 29.455 62.080 ;
      RECT 41.675 39.240 42.005 60.720 ;
      RECT 54.225 39.240 54.555 61.400 ;
      RECT 66.775 39.240 67.105 62.760 ;
      RECT 5.385 48.580 14.915 58.110 ;
      RECT 17.935 48.580 27.465 58.110 ;
      RECT 30.485 48.580 40.015 58.110 ;
      RECT 43.035 48.580 52.565 58.110 ;
      RECT 55.585 48.580 65.115 58.110 ;
      RECT 68.135 48.580 77.665 58.110 ;
      RECT 4.655 53.180 5.385 53.510 ;
      RECT 17.205 53.180 17.935 53.510 ;
      RECT 29.755 53.180 30.485 53.510 ;
      RECT 42.305 53.180 43.035 53.510 ;
      RECT 54.855 53.180 55.585 53.510 ;
      RECT 67.405 53.180 68.135 53.510 ;
      RECT 4.655 53.510 4.985 62.760 ;
      RECT 17.205 53.510 17.535 62.760 ;
      RECT 29.755 53.510 30.085 62.760 ;
      RECT 42.305 53.510 42.635 62.760 ;
      RECT 54.855 53.510 55.185 62.760 ;
      RECT 67.405 53.510 67.735 62.760 ;
  END
END caparray_w10_h10_1to1to2to4

END LIBRARY
