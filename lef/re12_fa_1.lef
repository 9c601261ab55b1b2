# written by rerow.lef from the cell's layout; edit the source, not this file
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO re12_fa_1
  CLASS CORE ;
  FOREIGN re12_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 4.080 ;
  SYMMETRY X Y ;
  SITE re12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.942000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.635 2.155 2.445 ;
        RECT 3.345 1.635 3.515 2.020 ;
        RECT 5.745 1.635 5.915 2.020 ;
        RECT 7.065 1.635 7.235 2.020 ;
      LAYER met1 ;
        RECT 1.925 1.730 2.215 1.785 ;
        RECT 3.285 1.730 3.575 1.785 ;
        RECT 5.685 1.730 5.975 1.785 ;
        RECT 7.005 1.730 7.295 1.995 ;
        RECT 1.925 1.785 7.005 1.945 ;
        RECT 1.925 1.945 2.215 1.995 ;
        RECT 3.285 1.945 3.575 1.995 ;
        RECT 5.685 1.945 5.975 1.995 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.942000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.315 2.845 2.445 ;
        RECT 6.415 1.635 6.585 2.445 ;
      LAYER met1 ;
        RECT 2.615 2.120 2.905 2.165 ;
        RECT 6.355 2.120 6.645 2.505 ;
        RECT 2.615 2.165 6.355 2.415 ;
        RECT 2.615 2.415 2.905 2.505 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.706500 ;
    PORT
      LAYER li1 ;
        RECT 1.505 1.315 1.695 2.445 ;
        RECT 3.825 1.315 3.995 2.020 ;
        RECT 5.035 1.315 5.205 2.020 ;
      LAYER met1 ;
        RECT 1.445 1.265 1.735 1.280 ;
        RECT 3.765 1.265 4.055 1.280 ;
        RECT 4.975 1.265 5.265 1.615 ;
        RECT 1.445 1.280 4.975 1.520 ;
        RECT 1.445 1.520 1.735 1.615 ;
        RECT 3.765 1.520 4.055 1.615 ;
    END
  END CI
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.688800 ;
    PORT
      LAYER li1 ;
        RECT 8.235 0.485 8.595 1.445 ;
        RECT 8.425 1.445 8.595 3.520 ;
        RECT 8.315 2.180 8.425 3.520 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.688800 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.485 0.315 2.180 ;
        RECT 0.315 0.485 0.565 1.445 ;
        RECT 0.145 2.180 0.485 3.520 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.740 1.960 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.960 8.930 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 8.740 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 8.740 0.130 ;
      RECT 0.775 0.130 0.945 1.510 ;
      RECT 1.755 0.130 1.925 1.020 ;
      RECT 2.675 0.130 2.845 1.020 ;
      RECT 6.415 0.130 6.585 1.020 ;
      RECT 7.335 0.130 7.505 1.020 ;
      RECT 7.855 0.130 8.025 1.510 ;
      RECT 1.295 0.440 1.465 1.020 ;
      RECT 2.215 0.440 2.385 1.020 ;
      RECT 4.055 0.440 4.335 1.020 ;
      RECT 4.515 0.440 4.685 1.020 ;
      RECT 5.035 0.440 5.205 1.020 ;
      RECT 5.375 0.440 5.665 1.020 ;
      RECT 6.875 0.440 7.045 1.020 ;
      RECT 4.165 1.020 4.335 2.210 ;
      RECT 5.375 1.020 5.545 2.210 ;
      RECT 4.515 1.635 4.685 2.210 ;
      RECT 0.835 1.730 1.165 1.965 ;
      RECT 7.405 1.730 8.215 1.930 ;
      RECT 7.405 1.930 7.575 2.780 ;
      RECT 0.775 2.200 0.945 3.995 ;
      RECT 7.855 2.200 8.025 3.995 ;
      RECT 4.055 2.210 4.335 2.545 ;
      RECT 4.515 2.210 5.545 2.595 ;
      RECT 4.055 2.545 4.225 3.670 ;
      RECT 5.035 2.595 5.205 3.670 ;
      RECT 1.295 2.780 1.465 3.995 ;
      RECT 1.755 2.780 1.925 3.430 ;
      RECT 2.215 2.780 2.385 3.995 ;
      RECT 2.675 2.780 2.845 3.430 ;
      RECT 5.955 2.780 6.125 3.995 ;
      RECT 6.415 2.780 6.585 3.430 ;
      RECT 7.335 2.780 7.575 3.125 ;
      RECT 4.435 2.930 4.765 3.275 ;
      RECT 5.415 2.930 5.745 3.275 ;
      RECT 7.335 3.125 7.505 3.670 ;
      RECT 0.000 3.995 8.740 4.165 ;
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
      RECT 5.205 -0.085 5.375 0.085 ;
      RECT 5.665 -0.085 5.835 0.085 ;
      RECT 6.125 -0.085 6.295 0.085 ;
      RECT 6.585 -0.085 6.755 0.085 ;
      RECT 7.045 -0.085 7.215 0.085 ;
      RECT 7.505 -0.085 7.675 0.085 ;
      RECT 7.965 -0.085 8.135 0.085 ;
      RECT 8.425 -0.085 8.595 0.085 ;
      RECT 1.295 0.730 1.465 0.900 ;
      RECT 2.215 0.730 2.385 0.900 ;
      RECT 4.515 0.730 4.685 0.900 ;
      RECT 5.035 0.730 5.205 0.900 ;
      RECT 6.875 0.730 7.045 0.900 ;
      RECT 1.505 1.380 1.675 1.550 ;
      RECT 3.825 1.380 3.995 1.550 ;
      RECT 5.035 1.380 5.205 1.550 ;
      RECT 0.915 1.785 1.085 1.955 ;
      RECT 1.985 1.785 2.155 1.955 ;
      RECT 3.345 1.785 3.515 1.955 ;
      RECT 5.745 1.785 5.915 1.955 ;
      RECT 7.065 1.785 7.235 1.955 ;
      RECT 2.675 2.195 2.845 2.365 ;
      RECT 6.415 2.195 6.585 2.365 ;
      RECT 1.755 3.010 1.925 3.180 ;
      RECT 2.675 3.010 2.845 3.180 ;
      RECT 4.515 3.010 4.685 3.180 ;
      RECT 5.495 3.010 5.665 3.180 ;
      RECT 6.415 3.010 6.585 3.180 ;
      RECT 4.055 3.500 4.225 3.670 ;
      RECT 5.035 3.500 5.205 3.670 ;
      RECT 7.335 3.500 7.505 3.670 ;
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
      RECT 5.205 3.995 5.375 4.165 ;
      RECT 5.665 3.995 5.835 4.165 ;
      RECT 6.125 3.995 6.295 4.165 ;
      RECT 6.585 3.995 6.755 4.165 ;
      RECT 7.045 3.995 7.215 4.165 ;
      RECT 7.505 3.995 7.675 4.165 ;
      RECT 7.965 3.995 8.135 4.165 ;
      RECT 8.425 3.995 8.595 4.165 ;
    LAYER met1 ;
      RECT 1.235 0.615 4.745 1.020 ;
      RECT 4.975 0.615 7.105 1.020 ;
      RECT 0.855 1.730 1.145 1.995 ;
      RECT 0.930 1.995 1.070 3.560 ;
      RECT 1.695 2.870 4.455 3.145 ;
      RECT 4.455 2.870 4.745 3.325 ;
      RECT 5.435 2.870 6.355 3.145 ;
      RECT 6.355 2.870 6.645 3.325 ;
      RECT 1.695 3.145 1.985 3.325 ;
      RECT 2.615 3.145 2.905 3.325 ;
      RECT 5.435 3.145 5.725 3.325 ;
      RECT 3.995 3.420 4.285 3.700 ;
      RECT 4.975 3.420 5.265 3.560 ;
      RECT 7.275 3.420 7.565 3.700 ;
      RECT 0.930 3.560 3.995 3.700 ;
      RECT 4.975 3.560 7.275 3.700 ;
  END
END re12_fa_1
END LIBRARY
