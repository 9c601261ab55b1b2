# written by rerow.lef from the cell's layout; edit the source, not this file
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO re12_fa_1
  CLASS CORE ;
  FOREIGN re12_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 4.080 ;
  SYMMETRY X Y ;
  SITE re12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.635 2.155 2.445 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.315 2.845 2.445 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.635 3.995 2.445 ;
    END
  END CI
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.855 0.485 7.215 1.445 ;
        RECT 7.045 1.445 7.215 3.520 ;
        RECT 6.935 2.180 7.045 3.520 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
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
        RECT 0.000 -0.240 9.200 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 9.200 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 9.200 0.130 ;
      RECT 0.775 0.130 0.945 1.510 ;
      RECT 2.675 0.130 2.845 1.020 ;
      RECT 3.595 0.130 3.765 1.020 ;
      RECT 5.955 0.130 6.125 1.020 ;
      RECT 7.395 0.130 7.565 1.510 ;
      RECT 8.835 0.130 9.005 1.020 ;
      RECT 1.295 0.440 1.335 2.665 ;
      RECT 1.335 0.440 1.465 1.395 ;
      RECT 3.135 0.440 3.305 1.020 ;
      RECT 4.055 0.440 4.225 1.020 ;
      RECT 4.515 0.440 4.685 1.395 ;
      RECT 5.035 0.440 5.095 2.665 ;
      RECT 5.095 0.440 5.205 1.395 ;
      RECT 5.495 0.440 5.665 1.020 ;
      RECT 6.415 0.440 6.585 1.020 ;
      RECT 7.915 0.440 7.975 2.665 ;
      RECT 7.975 0.440 8.085 1.395 ;
      RECT 1.165 1.020 1.295 3.125 ;
      RECT 4.435 1.020 4.515 3.125 ;
      RECT 4.925 1.020 5.035 3.125 ;
      RECT 7.805 1.020 7.915 3.125 ;
      RECT 6.225 1.315 6.395 2.020 ;
      RECT 8.625 1.315 8.795 2.020 ;
      RECT 4.515 1.395 4.605 2.665 ;
      RECT 1.505 1.635 1.675 2.020 ;
      RECT 3.345 1.635 3.515 2.445 ;
      RECT 4.775 1.635 4.925 2.020 ;
      RECT 5.265 1.635 5.435 2.020 ;
      RECT 5.745 1.635 5.915 2.445 ;
      RECT 8.145 1.635 8.315 2.020 ;
      RECT 0.515 1.730 1.165 1.930 ;
      RECT 7.385 1.730 7.805 1.930 ;
      RECT 0.775 2.200 0.945 3.995 ;
      RECT 7.395 2.200 7.565 3.995 ;
      RECT 1.295 2.665 1.465 3.670 ;
      RECT 4.515 2.665 4.685 3.670 ;
      RECT 5.035 2.665 5.205 3.670 ;
      RECT 7.915 2.665 8.085 3.670 ;
      RECT 2.675 2.780 2.845 3.995 ;
      RECT 3.135 2.780 3.305 3.430 ;
      RECT 3.595 2.780 3.765 3.995 ;
      RECT 4.055 2.780 4.225 3.430 ;
      RECT 5.495 2.780 5.665 3.430 ;
      RECT 5.955 2.780 6.125 3.995 ;
      RECT 6.415 2.780 6.585 3.430 ;
      RECT 8.835 2.780 9.005 3.995 ;
      RECT 0.000 3.995 9.200 4.165 ;
    LAYER met1 ;
      RECT 3.075 0.615 4.285 1.020 ;
      RECT 5.435 0.615 6.645 1.020 ;
      RECT 2.615 1.265 2.905 1.280 ;
      RECT 6.165 1.265 6.455 1.280 ;
      RECT 8.565 1.265 8.855 1.615 ;
      RECT 2.615 1.280 8.565 1.520 ;
      RECT 2.615 1.520 2.905 1.615 ;
      RECT 6.165 1.520 6.455 1.615 ;
      RECT 5.685 1.705 5.975 1.785 ;
      RECT 1.445 1.730 1.735 1.785 ;
      RECT 3.765 1.730 4.055 1.785 ;
      RECT 5.205 1.730 5.495 1.995 ;
      RECT 8.085 1.730 8.375 1.995 ;
      RECT 1.445 1.785 5.205 1.945 ;
      RECT 5.685 1.785 8.085 1.945 ;
      RECT 1.445 1.945 1.735 1.995 ;
      RECT 3.765 1.945 4.055 1.995 ;
      RECT 5.685 1.945 5.975 2.505 ;
      RECT 1.925 2.120 2.215 2.165 ;
      RECT 3.285 2.120 3.575 2.165 ;
      RECT 1.925 2.165 5.685 2.415 ;
      RECT 1.925 2.415 2.215 2.505 ;
      RECT 3.285 2.415 3.575 2.505 ;
      RECT 3.075 2.870 4.285 3.325 ;
      RECT 5.435 2.870 6.645 3.325 ;
      RECT 1.235 3.420 1.525 3.560 ;
      RECT 4.455 3.420 4.745 3.700 ;
      RECT 4.975 3.420 5.265 3.560 ;
      RECT 7.855 3.420 8.145 3.700 ;
      RECT 1.235 3.560 4.455 3.700 ;
      RECT 4.975 3.560 7.855 3.700 ;
  END
END re12_fa_1
END LIBRARY
