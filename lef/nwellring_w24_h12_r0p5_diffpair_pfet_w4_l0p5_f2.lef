VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nwellring_w24_h12_r0p5_diffpair_pfet_w4_l0p5_f2
  CLASS BLOCK ;
  FOREIGN nwellring_w24_h12_r0p5_diffpair_pfet_w4_l0p5_f2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 25.660 BY 13.660 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.110 3.770 14.550 4.090 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.670 3.270 12.990 3.590 ;
    END
  END db
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.500 10.065 14.160 10.385 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.280 10.565 13.380 10.885 ;
    END
  END gb
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.890 4.270 13.770 4.590 ;
    END
  END s
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 25.330 0.830 ;
        RECT 0.330 0.830 0.830 12.830 ;
        RECT 24.830 0.830 25.330 13.330 ;
        RECT 0.330 12.830 24.830 13.330 ;
      LAYER met2 ;
        RECT 0.420 2.770 25.240 3.090 ;
        RECT 0.420 9.565 25.240 9.885 ;
    END
  END vdd
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 25.330 0.830 ;
      RECT 0.330 0.830 0.830 12.830 ;
      RECT 24.830 0.830 25.330 13.330 ;
      RECT 10.405 5.035 10.575 8.765 ;
      RECT 11.185 5.035 11.355 8.765 ;
      RECT 11.965 5.035 12.135 8.765 ;
      RECT 12.745 5.035 12.915 8.765 ;
      RECT 13.525 5.035 13.695 8.765 ;
      RECT 14.305 5.035 14.475 8.765 ;
      RECT 15.085 5.035 15.255 8.765 ;
      RECT 10.715 9.135 11.045 9.305 ;
      RECT 11.495 9.135 11.825 9.305 ;
      RECT 12.275 9.135 12.605 9.305 ;
      RECT 13.055 9.135 13.385 9.305 ;
      RECT 13.835 9.135 14.165 9.305 ;
      RECT 14.615 9.135 14.945 9.305 ;
      RECT 0.330 12.830 24.830 13.330 ;
    LAYER met1 ;
      RECT 10.360 2.770 10.620 8.665 ;
      RECT 15.040 2.770 15.300 8.665 ;
      RECT 12.700 3.270 12.960 8.665 ;
      RECT 11.140 3.770 11.400 8.665 ;
      RECT 14.260 3.770 14.520 8.665 ;
      RECT 11.920 4.270 12.180 8.665 ;
      RECT 13.480 4.270 13.740 8.665 ;
      RECT 10.750 9.075 11.010 9.885 ;
      RECT 11.530 9.075 11.790 10.385 ;
      RECT 12.310 9.075 12.570 10.885 ;
      RECT 13.090 9.075 13.350 10.885 ;
      RECT 13.870 9.075 14.130 10.385 ;
      RECT 14.650 9.075 14.910 9.885 ;
  END
END nwellring_w24_h12_r0p5_diffpair_pfet_w4_l0p5_f2

END LIBRARY
