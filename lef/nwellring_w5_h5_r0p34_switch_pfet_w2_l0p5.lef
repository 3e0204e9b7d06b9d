VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nwellring_w5_h5_r0p34_switch_pfet_w2_l0p5
  CLASS BLOCK ;
  FOREIGN nwellring_w5_h5_r0p34_switch_pfet_w2_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.340 BY 6.340 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.260 1.360 2.940 1.680 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.400 0.860 5.080 1.180 ;
    END
  END b
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.010 4.655 3.330 4.975 ;
    END
  END g
  PIN gd
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.650 5.155 4.690 5.475 ;
    END
  END gd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 6.010 0.670 ;
        RECT 0.330 0.670 0.670 5.670 ;
        RECT 5.670 0.670 6.010 6.010 ;
        RECT 0.330 5.670 5.670 6.010 ;
    END
  END vdd
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 6.010 0.670 ;
      RECT 0.330 0.670 0.670 5.670 ;
      RECT 5.670 0.670 6.010 6.010 ;
      RECT 2.695 1.975 2.865 4.005 ;
      RECT 3.475 1.975 3.645 4.005 ;
      RECT 1.335 2.985 1.505 3.995 ;
      RECT 2.115 2.985 2.285 3.995 ;
      RECT 4.055 2.985 4.225 3.995 ;
      RECT 4.835 2.985 5.005 3.995 ;
      RECT 1.645 4.225 1.975 4.395 ;
      RECT 3.005 4.225 3.335 4.395 ;
      RECT 4.365 4.225 4.695 4.395 ;
      RECT 0.330 5.670 5.670 6.010 ;
    LAYER met1 ;
      RECT 3.430 0.860 3.690 3.855 ;
      RECT 4.010 0.860 4.270 3.815 ;
      RECT 4.790 0.860 5.050 3.815 ;
      RECT 1.290 1.360 1.550 3.815 ;
      RECT 2.070 1.360 2.330 3.815 ;
      RECT 2.650 1.360 2.910 3.855 ;
      RECT 1.680 4.165 1.940 5.475 ;
      RECT 3.040 4.165 3.300 4.975 ;
      RECT 4.400 4.165 4.660 5.475 ;
  END
END nwellring_w5_h5_r0p34_switch_pfet_w2_l0p5

END LIBRARY
