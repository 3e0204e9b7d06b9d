VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO phasedriver_n1_p2_l0p5
  CLASS BLOCK ;
  FOREIGN phasedriver_n1_p2_l0p5 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.310 BY 11.380 ;
  PIN az
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.495 3.570 2.130 3.890 ;
        RECT 1.495 10.035 2.130 10.355 ;
    END
  END az
  PIN azb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.105 1.320 1.500 1.640 ;
        RECT 1.105 6.740 1.500 7.060 ;
    END
  END azb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.515 5.730 2.795 6.070 ;
        RECT 0.515 6.070 0.855 10.525 ;
        RECT 2.455 6.070 2.795 10.525 ;
        RECT 0.515 10.525 2.795 10.865 ;
      LAYER met2 ;
        RECT 0.525 6.240 2.785 6.560 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.415 0.310 2.895 0.650 ;
        RECT 0.415 0.650 0.755 4.060 ;
        RECT 2.555 0.650 2.895 4.060 ;
        RECT 0.415 4.060 2.895 4.400 ;
      LAYER met2 ;
        RECT 0.425 0.820 2.885 1.140 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.415 0.310 2.895 0.650 ;
      RECT 0.415 0.650 0.755 4.060 ;
      RECT 2.555 0.650 2.895 4.060 ;
      RECT 1.180 1.945 1.350 2.955 ;
      RECT 1.960 1.945 2.130 2.955 ;
      RECT 1.490 3.140 1.820 3.310 ;
      RECT 0.415 4.060 2.895 4.400 ;
      RECT 0.515 5.730 2.795 6.070 ;
      RECT 0.515 6.070 0.855 10.525 ;
      RECT 2.455 6.070 2.795 10.525 ;
      RECT 1.180 7.355 1.350 9.385 ;
      RECT 1.960 7.355 2.130 9.385 ;
      RECT 1.490 9.605 1.820 9.775 ;
      RECT 0.515 10.525 2.795 10.865 ;
    LAYER met1 ;
      RECT 1.915 0.820 2.175 2.775 ;
      RECT 1.135 1.320 1.395 2.775 ;
      RECT 1.525 3.080 1.785 3.890 ;
      RECT 1.915 6.240 2.175 9.235 ;
      RECT 1.135 6.740 1.395 9.235 ;
      RECT 1.525 9.545 1.785 10.355 ;
    LAYER met2 ;
      RECT 1.500 1.320 1.525 1.640 ;
      RECT 2.130 3.570 2.155 3.890 ;
      RECT 1.500 6.740 1.525 7.060 ;
      RECT 2.130 10.035 2.155 10.355 ;
    LAYER met3 ;
      RECT 1.175 1.315 1.505 7.065 ;
      RECT 1.805 3.565 2.135 10.360 ;
  END
END phasedriver_n1_p2_l0p5

END LIBRARY
