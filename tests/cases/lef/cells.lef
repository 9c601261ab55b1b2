VERSION 5.7 ;
MACRO nokit_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END nokit_inv_1
MACRO nokit_buf_1
  CLASS CORE ;
  SIZE 1.840 BY ;
END nokit_buf_1
MACRO nokit_buf_2
  CLASS CORE ;
  SIZE 1.840 TO 2.720 ;
END nokit_buf_2
MACRO nokit_buf_4
  CLASS CORE ;
  SIZE 1.8x0 BY 2.720 ;
END nokit_buf_4
MACRO nokit_fill_1
  CLASS CORE ;
END nokit_fill_1
MACRO nokit_tap_1
  SIZE 0.460 BY 2.720 ;
END nokit_tap_1
END LIBRARY
