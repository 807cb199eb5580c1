VERSION 5.7 ;
MACRO kit_wide_1
  CLASS CORE ;
  SIZE 3.220 BY ;
END kit_wide_1
MACRO kit_narrow_1
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END kit_narrow_1
END LIBRARY
