VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hadra_rq3_1
  CLASS CORE ;
  FOREIGN hadra_rq3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE hadra_dbl ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.491400 ;
    PORT
      LAYER li1 ;
        RECT 2.415 1.730 2.645 2.400 ;
        RECT 2.415 0.755 2.585 1.730 ;
        RECT 2.415 0.425 2.645 0.755 ;
    END
  END Q
  PIN QBOT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192000 ;
    PORT
      LAYER li1 ;
        RECT 3.715 1.275 3.885 1.325 ;
        RECT 3.715 1.105 3.995 1.275 ;
        RECT 3.715 0.995 3.885 1.105 ;
    END
  END QBOT
  PIN QFLEX
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 0.935 4.335 1.105 4.445 ;
        RECT 0.935 4.165 1.235 4.335 ;
        RECT 0.935 4.115 1.105 4.165 ;
    END
  END QFLEX
  PIN QMID
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.150000 ;
    PORT
      LAYER li1 ;
        RECT 3.695 4.335 3.865 4.445 ;
        RECT 3.695 4.165 3.995 4.335 ;
        RECT 3.695 4.115 3.865 4.165 ;
    END
  END QMID
  PIN QTOP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.150000 ;
    PORT
      LAYER li1 ;
        RECT 3.015 4.335 3.185 4.445 ;
        RECT 2.905 4.165 3.185 4.335 ;
        RECT 3.015 4.115 3.185 4.165 ;
    END
  END QTOP
  PIN R
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.432900 ;
    PORT
      LAYER li1 ;
        RECT 0.115 1.785 0.345 2.305 ;
        RECT 0.115 0.755 0.285 1.785 ;
        RECT 0.115 0.425 0.345 0.755 ;
    END
  END R
  PIN RBOT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 1.415 4.335 1.585 4.445 ;
        RECT 1.415 4.165 1.695 4.335 ;
        RECT 1.415 4.115 1.585 4.165 ;
    END
  END RBOT
  PIN RFLEX
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192000 ;
    PORT
      LAYER li1 ;
        RECT 3.235 1.275 3.405 1.325 ;
        RECT 3.235 1.105 3.535 1.275 ;
        RECT 3.235 0.995 3.405 1.105 ;
    END
  END RFLEX
  PIN RMID
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.198000 ;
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
    ANTENNAGATEAREA 0.198000 ;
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
        RECT 3.055 0.085 3.225 0.755 ;
        RECT 3.990 0.085 4.160 0.755 ;
        RECT 0.000 -0.085 4.600 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 4.600 5.525 ;
        RECT 1.630 4.690 1.800 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 4.600 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.790 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 2.960 2.805 3.130 3.390 ;
        RECT 3.870 2.805 4.040 3.390 ;
        RECT 0.000 2.635 4.600 2.805 ;
        RECT 0.755 1.975 0.925 2.635 ;
        RECT 3.055 1.730 3.225 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPWR
  OBS
      LAYER pwell ;
        RECT 0.000 4.425 4.600 5.440 ;
      LAYER li1 ;
        RECT 0.720 4.785 0.890 5.020 ;
        RECT 2.960 4.785 3.130 5.020 ;
        RECT 3.870 4.860 4.040 5.020 ;
        RECT 0.380 4.615 0.890 4.785 ;
        RECT 2.535 4.615 3.525 4.785 ;
        RECT 3.870 4.690 4.365 4.860 ;
        RECT 0.380 3.745 0.550 4.615 ;
        RECT 1.895 3.945 2.065 4.445 ;
        RECT 2.535 4.115 2.705 4.615 ;
        RECT 0.720 3.085 0.890 3.545 ;
        RECT 1.175 3.085 1.345 3.915 ;
        RECT 1.630 3.775 2.065 3.945 ;
        RECT 1.630 3.085 1.800 3.775 ;
        RECT 3.355 3.390 3.525 4.615 ;
        RECT 4.195 4.115 4.365 4.690 ;
        RECT 3.355 3.060 3.585 3.390 ;
        RECT 1.690 1.680 1.860 2.350 ;
        RECT 3.990 1.730 4.160 2.400 ;
        RECT 0.455 0.995 0.625 1.325 ;
        RECT 1.895 1.245 2.065 1.325 ;
        RECT 1.895 1.075 2.145 1.245 ;
        RECT 1.895 0.995 2.065 1.075 ;
        RECT 2.755 0.995 2.925 1.325 ;
        RECT 4.195 0.995 4.365 1.325 ;
        RECT 1.235 0.415 1.405 0.745 ;
        RECT 3.535 0.425 3.705 0.755 ;
      LAYER met1 ;
        RECT 0.320 3.715 1.405 3.945 ;
        RECT 0.660 3.345 1.860 3.575 ;
        RECT 1.630 1.865 2.205 2.095 ;
        RECT 0.395 0.695 0.685 1.275 ;
        RECT 1.915 1.045 2.205 1.865 ;
        RECT 2.725 1.865 4.220 2.095 ;
        RECT 2.725 1.275 2.955 1.865 ;
        RECT 2.695 1.045 2.985 1.275 ;
        RECT 4.135 1.045 4.425 1.275 ;
        RECT 4.165 0.695 4.395 1.045 ;
        RECT 0.395 0.465 1.465 0.695 ;
        RECT 3.475 0.465 4.395 0.695 ;
  END
END hadra_rq3_1
END LIBRARY

