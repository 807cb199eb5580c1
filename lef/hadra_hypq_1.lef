VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hadra_hypq_1
  CLASS CORE ;
  FOREIGN hadra_hypq_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE hadra_dbl ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.154500 ;
    PORT
      LAYER li1 ;
        RECT 1.395 4.335 1.565 4.445 ;
        RECT 1.395 4.165 1.695 4.335 ;
        RECT 1.395 4.115 1.565 4.165 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.181500 ;
    PORT
      LAYER li1 ;
        RECT 0.935 1.275 1.105 1.325 ;
        RECT 0.935 1.105 1.235 1.275 ;
        RECT 0.935 0.995 1.105 1.105 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    PORT
      LAYER li1 ;
        RECT 0.715 4.335 0.885 4.445 ;
        RECT 0.605 4.165 0.885 4.335 ;
        RECT 0.715 4.115 0.885 4.165 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.172500 ;
    PORT
      LAYER li1 ;
        RECT 1.415 1.275 1.585 1.325 ;
        RECT 1.415 1.105 1.695 1.275 ;
        RECT 1.415 0.995 1.585 1.105 ;
    END
  END B2
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.339300 ;
    PORT
      LAYER li1 ;
        RECT 0.115 2.080 0.345 2.410 ;
        RECT 0.115 0.750 0.285 2.080 ;
        RECT 0.115 0.420 0.345 0.750 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.755 0.085 0.925 0.750 ;
        RECT 1.690 0.085 1.860 0.755 ;
        RECT 0.000 -0.085 2.300 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 2.300 5.525 ;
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
        RECT 1.570 2.805 1.740 3.420 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.755 2.080 0.925 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
      LAYER pwell ;
        RECT 0.000 4.425 2.300 5.440 ;
      LAYER li1 ;
        RECT 0.660 4.690 0.830 5.020 ;
        RECT 1.055 4.690 1.285 5.020 ;
        RECT 1.570 4.860 1.740 5.020 ;
        RECT 1.570 4.690 2.065 4.860 ;
        RECT 0.235 3.545 0.405 4.445 ;
        RECT 1.055 3.545 1.225 4.690 ;
        RECT 1.895 4.115 2.065 4.690 ;
        RECT 0.235 3.375 1.225 3.545 ;
        RECT 0.660 3.085 0.830 3.375 ;
        RECT 1.690 1.895 1.860 2.300 ;
        RECT 0.455 0.995 0.625 1.325 ;
        RECT 1.895 0.995 2.065 1.325 ;
        RECT 1.235 0.425 1.405 0.755 ;
      LAYER met1 ;
        RECT 0.600 4.745 1.800 4.975 ;
        RECT 0.425 1.865 1.920 2.095 ;
        RECT 0.425 1.275 0.655 1.865 ;
        RECT 0.395 1.045 0.685 1.275 ;
        RECT 1.835 1.045 2.125 1.275 ;
        RECT 1.865 0.695 2.095 1.045 ;
        RECT 1.175 0.465 2.095 0.695 ;
  END
END hadra_hypq_1
END LIBRARY

