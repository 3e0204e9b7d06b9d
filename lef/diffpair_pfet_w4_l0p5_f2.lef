VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_pfet_w4_l0p5_f2
  CLASS BLOCK ;
  FOREIGN diffpair_pfet_w4_l0p5_f2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.890 BY 9.795 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.725 1.840 5.165 2.160 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.285 1.340 3.605 1.660 ;
    END
  END db
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.115 8.135 4.775 8.455 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.895 8.635 3.995 8.955 ;
    END
  END gb
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.505 2.340 4.385 2.660 ;
    END
  END s
  PIN body
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 6.560 0.670 ;
        RECT 0.330 0.670 0.670 9.125 ;
        RECT 6.220 0.670 6.560 9.125 ;
        RECT 0.330 9.125 6.560 9.465 ;
      LAYER met2 ;
        RECT 0.340 0.840 6.550 1.160 ;
        RECT 0.340 7.635 6.550 7.955 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 6.560 0.670 ;
      RECT 0.330 0.670 0.670 9.125 ;
      RECT 6.220 0.670 6.560 9.125 ;
      RECT 1.020 3.105 1.190 6.835 ;
      RECT 1.800 3.105 1.970 6.835 ;
      RECT 2.580 3.105 2.750 6.835 ;
      RECT 3.360 3.105 3.530 6.835 ;
      RECT 4.140 3.105 4.310 6.835 ;
      RECT 4.920 3.105 5.090 6.835 ;
      RECT 5.700 3.105 5.870 6.835 ;
      RECT 1.330 7.205 1.660 7.375 ;
      RECT 2.110 7.205 2.440 7.375 ;
      RECT 2.890 7.205 3.220 7.375 ;
      RECT 3.670 7.205 4.000 7.375 ;
      RECT 4.450 7.205 4.780 7.375 ;
      RECT 5.230 7.205 5.560 7.375 ;
      RECT 0.330 9.125 6.560 9.465 ;
    LAYER met1 ;
      RECT 0.975 0.840 1.235 6.735 ;
      RECT 5.655 0.840 5.915 6.735 ;
      RECT 3.315 1.340 3.575 6.735 ;
      RECT 1.755 1.840 2.015 6.735 ;
      RECT 4.875 1.840 5.135 6.735 ;
      RECT 2.535 2.340 2.795 6.735 ;
      RECT 4.095 2.340 4.355 6.735 ;
      RECT 1.365 7.145 1.625 7.955 ;
      RECT 2.145 7.145 2.405 8.455 ;
      RECT 2.925 7.145 3.185 8.955 ;
      RECT 3.705 7.145 3.965 8.955 ;
      RECT 4.485 7.145 4.745 8.455 ;
      RECT 5.265 7.145 5.525 7.955 ;
  END
END diffpair_pfet_w4_l0p5_f2

END LIBRARY
