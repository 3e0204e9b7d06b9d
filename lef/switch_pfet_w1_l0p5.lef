VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO switch_pfet_w1_l0p5
  CLASS BLOCK ;
  FOREIGN switch_pfet_w1_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.710 BY 5.295 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.945 1.340 2.625 1.660 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.085 0.840 4.765 1.160 ;
    END
  END b
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.695 3.635 3.015 3.955 ;
    END
  END g
  PIN gd
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.335 4.135 4.375 4.455 ;
    END
  END gd
  PIN body
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 5.380 0.670 ;
        RECT 0.330 0.670 0.670 4.625 ;
        RECT 5.040 0.670 5.380 4.965 ;
        RECT 0.330 4.625 5.040 4.965 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 5.380 0.670 ;
      RECT 0.330 0.670 0.670 4.625 ;
      RECT 5.040 0.670 5.380 4.965 ;
      RECT 2.380 1.965 2.550 2.975 ;
      RECT 3.160 1.965 3.330 2.975 ;
      RECT 1.020 2.555 1.190 2.885 ;
      RECT 1.800 2.555 1.970 2.885 ;
      RECT 3.740 2.555 3.910 2.885 ;
      RECT 4.520 2.555 4.690 2.885 ;
      RECT 1.330 3.205 1.660 3.375 ;
      RECT 2.690 3.205 3.020 3.375 ;
      RECT 4.050 3.205 4.380 3.375 ;
      RECT 0.330 4.625 5.040 4.965 ;
    LAYER met1 ;
      RECT 3.115 0.840 3.375 2.795 ;
      RECT 3.695 0.840 3.955 2.865 ;
      RECT 4.475 0.840 4.735 2.865 ;
      RECT 0.975 1.340 1.235 2.865 ;
      RECT 1.755 1.340 2.015 2.865 ;
      RECT 2.335 1.340 2.595 2.795 ;
      RECT 1.365 3.145 1.625 4.455 ;
      RECT 2.725 3.145 2.985 3.955 ;
      RECT 4.085 3.145 4.345 4.455 ;
  END
END switch_pfet_w1_l0p5

END LIBRARY
