VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hadra_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN hadra_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE hadra_dbl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.015 ;
      LAYER li1 ;
        RECT 0.145 0.085 0.315 0.685 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.425 0.460 5.440 ;
      LAYER li1 ;
        RECT 0.000 5.355 0.460 5.525 ;
        RECT 0.145 4.755 0.315 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 0.460 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 0.650 4.135 ;
      LAYER li1 ;
        RECT 0.145 2.805 0.315 3.370 ;
        RECT 0.000 2.635 0.460 2.805 ;
        RECT 0.145 2.070 0.315 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
END hadra_tap_1
END LIBRARY

