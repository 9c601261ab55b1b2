# written by rerow.lef from the cell's layout; edit the source, not this file
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO re12_clkbuf_8
  CLASS CORE ;
  FOREIGN re12_clkbuf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 4.080 ;
  SYMMETRY X Y ;
  SITE re12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.877500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.730 0.855 1.965 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 1.960 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.960 5.250 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.060 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.813500 ;
    PORT
      LAYER li1 ;
        RECT 2.135 0.395 2.465 1.020 ;
        RECT 3.055 0.395 3.385 1.020 ;
        RECT 3.975 0.395 4.305 1.020 ;
        RECT 3.135 1.020 3.305 1.730 ;
        RECT 4.055 1.020 4.225 3.535 ;
        RECT 3.135 1.730 4.055 1.965 ;
        RECT 3.135 1.965 3.305 3.535 ;
        RECT 2.215 2.185 2.385 3.535 ;
      LAYER met1 ;
        RECT 2.185 0.615 2.415 3.145 ;
        RECT 2.415 1.710 3.595 1.980 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.060 0.130 ;
      RECT 0.795 0.130 1.045 1.025 ;
      RECT 1.715 0.130 1.965 1.025 ;
      RECT 2.635 0.130 2.885 1.025 ;
      RECT 3.555 0.130 3.805 1.025 ;
      RECT 4.475 0.130 4.725 1.025 ;
      RECT 0.295 0.395 0.625 1.020 ;
      RECT 1.215 0.395 1.545 1.020 ;
      RECT 1.295 1.020 1.465 3.535 ;
      RECT 1.465 1.730 2.575 1.930 ;
      RECT 0.375 2.185 0.545 3.535 ;
      RECT 0.755 2.200 1.085 3.995 ;
      RECT 1.675 2.200 2.005 3.995 ;
      RECT 2.595 2.200 2.925 3.995 ;
      RECT 3.515 2.200 3.845 3.995 ;
      RECT 4.435 2.200 4.765 3.995 ;
      RECT 0.000 3.995 5.060 4.165 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 2.905 -0.085 3.075 0.085 ;
      RECT 3.365 -0.085 3.535 0.085 ;
      RECT 3.825 -0.085 3.995 0.085 ;
      RECT 4.285 -0.085 4.455 0.085 ;
      RECT 4.745 -0.085 4.915 0.085 ;
      RECT 0.375 0.730 0.545 0.900 ;
      RECT 1.295 0.730 1.465 0.900 ;
      RECT 2.215 0.785 2.385 0.955 ;
      RECT 3.365 1.765 3.535 1.935 ;
      RECT 2.215 2.775 2.385 2.945 ;
      RECT 0.375 2.835 0.545 3.005 ;
      RECT 1.295 2.835 1.465 3.005 ;
      RECT 0.145 3.995 0.315 4.165 ;
      RECT 0.605 3.995 0.775 4.165 ;
      RECT 1.065 3.995 1.235 4.165 ;
      RECT 1.525 3.995 1.695 4.165 ;
      RECT 1.985 3.995 2.155 4.165 ;
      RECT 2.445 3.995 2.615 4.165 ;
      RECT 2.905 3.995 3.075 4.165 ;
      RECT 3.365 3.995 3.535 4.165 ;
      RECT 3.825 3.995 3.995 4.165 ;
      RECT 4.285 3.995 4.455 4.165 ;
      RECT 4.745 3.995 4.915 4.165 ;
    LAYER met1 ;
      RECT 0.315 0.615 1.525 1.020 ;
      RECT 0.315 2.695 1.525 3.145 ;
  END
END re12_clkbuf_8
END LIBRARY
