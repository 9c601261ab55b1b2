# written by rerow.lef from the cell's layout; edit the source, not this file
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO re12_inv_1
  CLASS CORE ;
  FOREIGN re12_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE re12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.369000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.730 0.775 1.965 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.960 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.960 1.570 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.688800 ;
    PORT
      LAYER li1 ;
        RECT 0.755 0.395 1.115 1.290 ;
        RECT 0.755 1.290 1.235 1.500 ;
        RECT 0.945 1.500 1.235 2.195 ;
        RECT 0.755 2.195 1.115 3.825 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.130 ;
      RECT 0.145 0.130 0.545 1.510 ;
      RECT 0.145 2.190 0.545 3.995 ;
      RECT 0.000 3.995 1.380 4.165 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 0.145 3.995 0.315 4.165 ;
      RECT 0.605 3.995 0.775 4.165 ;
      RECT 1.065 3.995 1.235 4.165 ;
  END
END re12_inv_1
END LIBRARY
