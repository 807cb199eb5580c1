VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hadra_xor2_1
  CLASS CORE ;
  FOREIGN hadra_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE hadra_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.330000 ;
    PORT
      LAYER li1 ;
        RECT 0.480 1.275 0.650 1.325 ;
        RECT 0.145 1.105 0.650 1.275 ;
        RECT 0.480 0.995 0.650 1.105 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 1.000 4.335 1.170 4.445 ;
        RECT 0.145 4.165 1.170 4.335 ;
        RECT 1.000 4.115 1.170 4.165 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.360 0.085 0.530 0.755 ;
        RECT 1.295 0.085 1.465 0.755 ;
        RECT 0.000 -0.085 2.300 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 2.300 5.525 ;
        RECT 0.360 4.690 0.530 5.355 ;
        RECT 1.830 4.690 2.000 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 2.300 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.820 2.805 0.990 3.425 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.360 1.795 0.530 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.356250 ;
    PORT
      LAYER li1 ;
        RECT 1.340 4.335 1.510 5.020 ;
        RECT 1.340 4.165 2.000 4.335 ;
        RECT 1.830 3.135 2.000 4.165 ;
    END
  END X
  OBS
      LAYER pwell ;
        RECT 0.000 4.425 2.300 5.440 ;
      LAYER li1 ;
        RECT 0.360 3.110 0.530 3.545 ;
        RECT 1.340 3.095 1.510 3.545 ;
        RECT 1.295 1.275 1.465 2.320 ;
        RECT 0.820 1.245 1.785 1.275 ;
        RECT 0.820 1.105 1.865 1.245 ;
        RECT 0.820 0.425 0.990 1.105 ;
        RECT 1.535 1.075 1.865 1.105 ;
      LAYER met1 ;
        RECT 0.300 3.345 1.570 3.575 ;
  END
END hadra_xor2_1
END LIBRARY

