VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO switch_pfet_w2_l0p5
  CLASS BLOCK ;
  FOREIGN switch_pfet_w2_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.710 BY 6.295 ;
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
        RECT 2.695 4.635 3.015 4.955 ;
    END
  END g
  PIN gd
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.335 5.135 4.375 5.455 ;
    END
  END gd
  PIN body
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.330 5.380 0.670 ;
        RECT 0.330 0.670 0.670 5.625 ;
        RECT 5.040 0.670 5.380 5.625 ;
        RECT 0.330 5.625 5.380 5.965 ;
    END
  END body
  OBS
    LAYER li1 ;
      RECT 0.330 0.330 5.380 0.670 ;
      RECT 0.330 0.670 0.670 5.625 ;
      RECT 5.040 0.670 5.380 5.625 ;
      RECT 2.380 1.955 2.550 3.985 ;
      RECT 3.160 1.955 3.330 3.985 ;
      RECT 1.020 2.965 1.190 3.975 ;
      RECT 1.800 2.965 1.970 3.975 ;
      RECT 3.740 2.965 3.910 3.975 ;
      RECT 4.520 2.965 4.690 3.975 ;
      RECT 1.330 4.205 1.660 4.375 ;
      RECT 2.690 4.205 3.020 4.375 ;
      RECT 4.050 4.205 4.380 4.375 ;
      RECT 0.330 5.625 5.380 5.965 ;
    LAYER met1 ;
      RECT 3.115 0.840 3.375 3.835 ;
      RECT 3.695 0.840 3.955 3.795 ;
      RECT 4.475 0.840 4.735 3.795 ;
      RECT 0.975 1.340 1.235 3.795 ;
      RECT 1.755 1.340 2.015 3.795 ;
      RECT 2.335 1.340 2.595 3.835 ;
      RECT 1.365 4.145 1.625 5.455 ;
      RECT 2.725 4.145 2.985 4.955 ;
      RECT 4.085 4.145 4.345 5.455 ;
  END
END switch_pfet_w2_l0p5

END LIBRARY
