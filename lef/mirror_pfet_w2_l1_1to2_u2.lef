VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pfet_w2_l1_1to2_u2
  CLASS BLOCK ;
  FOREIGN mirror_pfet_w2_l1_1to2_u2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 12.975 BY 7.295 ;
  PIN dref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.840 1.840 6.910 2.160 ;
        RECT 0.840 6.135 10.110 6.455 ;
    END
  END dref
  PIN dout
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.030 1.340 9.470 1.660 ;
    END
  END dout
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.750 2.340 10.750 2.660 ;
    END
  END s
  PIN body
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 12.645 0.670 ;
        RECT 0.330 0.670 0.670 6.625 ;
        RECT 12.305 0.670 12.645 6.965 ;
        RECT 0.330 6.625 12.305 6.965 ;
      LAYER met2 ;
        RECT 0.340 0.840 12.635 1.160 ;
        RECT 0.340 5.635 12.635 5.955 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 12.645 0.670 ;
      RECT 0.330 0.670 0.670 6.625 ;
      RECT 12.305 0.670 12.645 6.965 ;
      RECT 1.545 2.955 1.715 4.985 ;
      RECT 2.825 2.955 2.995 4.985 ;
      RECT 4.105 2.955 4.275 4.985 ;
      RECT 5.385 2.955 5.555 4.985 ;
      RECT 6.665 2.955 6.835 4.985 ;
      RECT 7.945 2.955 8.115 4.985 ;
      RECT 9.225 2.955 9.395 4.985 ;
      RECT 10.505 2.955 10.675 4.985 ;
      RECT 11.785 2.955 11.955 4.985 ;
      RECT 1.765 5.205 2.775 5.375 ;
      RECT 3.045 5.205 4.055 5.375 ;
      RECT 4.325 5.205 5.335 5.375 ;
      RECT 5.605 5.205 6.615 5.375 ;
      RECT 6.885 5.205 7.895 5.375 ;
      RECT 8.165 5.205 9.175 5.375 ;
      RECT 9.445 5.205 10.455 5.375 ;
      RECT 10.725 5.205 11.735 5.375 ;
      RECT 0.330 6.625 12.305 6.965 ;
    LAYER met1 ;
      RECT 1.500 0.840 1.760 4.835 ;
      RECT 11.740 0.840 12.000 4.835 ;
      RECT 4.060 1.340 4.320 4.835 ;
      RECT 9.180 1.340 9.440 4.835 ;
      RECT 0.870 1.840 1.130 6.455 ;
      RECT 6.620 1.840 6.880 4.835 ;
      RECT 2.780 2.340 3.040 4.835 ;
      RECT 5.340 2.340 5.600 4.835 ;
      RECT 7.900 2.340 8.160 4.835 ;
      RECT 10.460 2.340 10.720 4.835 ;
      RECT 1.975 5.145 2.565 5.435 ;
      RECT 3.255 5.145 3.845 5.435 ;
      RECT 4.535 5.145 5.125 5.435 ;
      RECT 5.815 5.145 6.405 5.435 ;
      RECT 7.095 5.145 7.685 5.435 ;
      RECT 8.375 5.145 8.965 5.435 ;
      RECT 9.655 5.145 10.245 5.435 ;
      RECT 10.935 5.145 11.525 5.435 ;
      RECT 2.140 5.435 2.400 5.955 ;
      RECT 3.420 5.435 3.680 6.455 ;
      RECT 4.700 5.435 4.960 6.455 ;
      RECT 5.980 5.435 6.240 6.455 ;
      RECT 7.260 5.435 7.520 6.455 ;
      RECT 8.540 5.435 8.800 6.455 ;
      RECT 9.820 5.435 10.080 6.455 ;
      RECT 11.100 5.435 11.360 5.955 ;
  END
END mirror_pfet_w2_l1_1to2_u2

END LIBRARY
