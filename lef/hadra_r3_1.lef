VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hadra_r3_1
  CLASS CORE ;
  FOREIGN hadra_r3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE hadra_dbl ;
  PIN QFLEX
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.142500 ;
    PORT
      LAYER li1 ;
        RECT 0.935 4.335 1.105 4.445 ;
        RECT 0.935 4.165 1.235 4.335 ;
        RECT 0.935 4.115 1.105 4.165 ;
    END
  END QFLEX
  PIN R
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.335400 ;
    PORT
      LAYER li1 ;
        RECT 0.115 1.785 0.345 2.420 ;
        RECT 0.115 0.755 0.285 1.785 ;
        RECT 0.115 0.425 0.345 0.755 ;
    END
  END R
  PIN RBOT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.162000 ;
    PORT
      LAYER li1 ;
        RECT 1.415 4.335 1.585 4.445 ;
        RECT 1.415 4.165 1.695 4.335 ;
        RECT 1.415 4.115 1.585 4.165 ;
    END
  END RBOT
  PIN RMID
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.199500 ;
    PORT
      LAYER li1 ;
        RECT 1.415 1.275 1.585 1.325 ;
        RECT 1.415 1.105 1.695 1.275 ;
        RECT 1.415 0.995 1.585 1.105 ;
    END
  END RMID
  PIN RTOP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.205500 ;
    PORT
      LAYER li1 ;
        RECT 0.935 1.275 1.105 1.325 ;
        RECT 0.935 1.105 1.235 1.275 ;
        RECT 0.935 0.995 1.105 1.105 ;
    END
  END RTOP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.755 0.085 0.925 0.745 ;
        RECT 1.690 0.085 1.860 0.745 ;
        RECT 0.000 -0.085 2.300 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 2.300 5.525 ;
        RECT 1.630 4.690 1.800 5.355 ;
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
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.755 2.090 0.925 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
      LAYER pwell ;
        RECT 0.000 4.425 2.300 5.440 ;
      LAYER li1 ;
        RECT 0.720 4.785 0.890 5.020 ;
        RECT 0.380 4.615 0.890 4.785 ;
        RECT 0.380 3.745 0.550 4.615 ;
        RECT 1.895 3.945 2.065 4.445 ;
        RECT 0.720 3.045 0.890 3.545 ;
        RECT 1.175 3.045 1.345 3.915 ;
        RECT 1.630 3.775 2.065 3.945 ;
        RECT 1.630 3.100 1.800 3.775 ;
        RECT 1.690 1.675 1.860 2.345 ;
        RECT 0.455 0.995 0.625 1.325 ;
        RECT 1.895 1.245 2.065 1.325 ;
        RECT 1.895 1.075 2.145 1.245 ;
        RECT 1.895 0.995 2.065 1.075 ;
        RECT 1.235 0.415 1.405 0.745 ;
      LAYER met1 ;
        RECT 0.320 3.715 1.405 3.945 ;
        RECT 0.660 3.345 1.860 3.575 ;
        RECT 1.630 1.865 2.205 2.095 ;
        RECT 0.395 0.695 0.685 1.275 ;
        RECT 1.915 1.045 2.205 1.865 ;
        RECT 0.395 0.465 1.465 0.695 ;
  END
END hadra_r3_1
END LIBRARY

