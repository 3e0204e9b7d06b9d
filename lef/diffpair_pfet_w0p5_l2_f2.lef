VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_pfet_w0p5_l2_f2
  CLASS BLOCK ;
  FOREIGN diffpair_pfet_w0p5_l2_f2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.890 BY 6.295 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.225 1.840 12.665 2.160 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.785 1.340 8.105 1.660 ;
    END
  END db
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.365 4.635 11.525 4.955 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.645 5.135 9.245 5.455 ;
    END
  END gb
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.505 2.340 10.385 2.660 ;
    END
  END s
  PIN body
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 15.560 0.670 ;
        RECT 0.330 0.670 0.670 5.625 ;
        RECT 15.220 0.670 15.560 5.965 ;
        RECT 0.330 5.625 15.220 5.965 ;
      LAYER met2 ;
        RECT 0.340 0.840 15.550 1.160 ;
        RECT 0.340 4.135 15.550 4.455 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 15.560 0.670 ;
      RECT 0.330 0.670 0.670 5.625 ;
      RECT 15.220 0.670 15.560 5.965 ;
      RECT 1.020 3.055 1.190 3.385 ;
      RECT 3.300 3.055 3.470 3.385 ;
      RECT 5.580 3.055 5.750 3.385 ;
      RECT 7.860 3.055 8.030 3.385 ;
      RECT 10.140 3.055 10.310 3.385 ;
      RECT 12.420 3.055 12.590 3.385 ;
      RECT 14.700 3.055 14.870 3.385 ;
      RECT 1.230 3.705 3.260 3.875 ;
      RECT 3.510 3.705 5.540 3.875 ;
      RECT 5.790 3.705 7.820 3.875 ;
      RECT 8.070 3.705 10.100 3.875 ;
      RECT 10.350 3.705 12.380 3.875 ;
      RECT 12.630 3.705 14.660 3.875 ;
      RECT 0.330 5.625 15.220 5.965 ;
    LAYER met1 ;
      RECT 0.975 0.840 1.235 3.365 ;
      RECT 14.655 0.840 14.915 3.365 ;
      RECT 7.815 1.340 8.075 3.365 ;
      RECT 3.255 1.840 3.515 3.365 ;
      RECT 12.375 1.840 12.635 3.365 ;
      RECT 5.535 2.340 5.795 3.365 ;
      RECT 10.095 2.340 10.355 3.365 ;
      RECT 1.410 3.645 3.080 3.935 ;
      RECT 3.690 3.645 5.360 3.935 ;
      RECT 5.970 3.645 7.640 3.935 ;
      RECT 8.250 3.645 9.920 3.935 ;
      RECT 10.530 3.645 12.200 3.935 ;
      RECT 12.810 3.645 14.480 3.935 ;
      RECT 2.115 3.935 2.375 4.455 ;
      RECT 4.395 3.935 4.655 4.955 ;
      RECT 6.675 3.935 6.935 5.455 ;
      RECT 8.955 3.935 9.215 5.455 ;
      RECT 11.235 3.935 11.495 4.955 ;
      RECT 13.515 3.935 13.775 4.455 ;
  END
END diffpair_pfet_w0p5_l2_f2

END LIBRARY
