VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hadra_xor2_2
  CLASS CORE ;
  FOREIGN hadra_xor2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE hadra_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.345000 ;
    PORT
      LAYER li1 ;
        RECT 0.480 4.335 0.650 4.445 ;
        RECT 0.145 4.165 0.650 4.335 ;
        RECT 0.480 4.115 0.650 4.165 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.295500 ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.275 1.155 1.325 ;
        RECT 0.145 1.105 1.155 1.275 ;
        RECT 0.985 0.995 1.155 1.105 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.320 0.085 0.490 0.755 ;
        RECT 1.880 0.085 2.050 0.750 ;
        RECT 2.740 0.085 2.910 0.750 ;
        RECT 0.000 -0.085 3.220 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 3.220 5.525 ;
        RECT 1.820 4.690 1.990 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 3.220 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.410 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.320 2.805 0.490 3.715 ;
        RECT 1.820 2.805 1.990 3.430 ;
        RECT 0.000 2.635 3.220 2.805 ;
        RECT 0.320 2.015 0.490 2.635 ;
        RECT 1.325 2.000 1.495 2.635 ;
        RECT 1.880 1.770 2.050 2.635 ;
        RECT 2.740 1.770 2.910 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.322000 ;
    PORT
      LAYER li1 ;
        RECT 2.310 1.275 2.480 2.440 ;
        RECT 2.310 1.105 2.620 1.275 ;
        RECT 2.310 0.420 2.480 1.105 ;
    END
  END X
  OBS
      LAYER pwell ;
        RECT 0.000 4.425 3.220 5.440 ;
      LAYER li1 ;
        RECT 0.320 4.690 0.490 5.020 ;
        RECT 0.820 4.335 0.990 5.020 ;
        RECT 1.355 4.690 1.525 5.020 ;
        RECT 2.230 4.335 2.560 4.365 ;
        RECT 0.820 4.165 2.560 4.335 ;
        RECT 1.355 3.060 1.525 4.165 ;
        RECT 0.820 1.895 0.990 2.345 ;
        RECT 1.325 1.245 1.775 1.275 ;
        RECT 1.325 1.075 1.855 1.245 ;
        RECT 1.325 0.415 1.495 1.075 ;
      LAYER met1 ;
        RECT 0.260 4.745 1.585 4.975 ;
        RECT 0.760 1.865 1.805 2.095 ;
        RECT 1.575 1.275 1.805 1.865 ;
        RECT 1.545 1.045 1.835 1.275 ;
  END
END hadra_xor2_2
END LIBRARY

