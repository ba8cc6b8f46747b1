VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pl_nand4_4
  CLASS CORE ;
  FOREIGN pl_nand4_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE plsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.811400 ;
    PORT
      LAYER li1 ;
        RECT 0.835 2.295 1.005 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.759200 ;
    PORT
      LAYER li1 ;
        RECT 1.755 2.295 1.925 2.625 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.716000 ;
    PORT
      LAYER li1 ;
        RECT 2.675 2.295 2.845 2.625 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.680000 ;
    PORT
      LAYER li1 ;
        RECT 3.595 2.295 3.765 2.625 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.055 0.055 4.545 2.290 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.580 4.790 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 4.600 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.195000 ;
    PORT
      LAYER li1 ;
        RECT 4.055 0.355 4.225 1.365 ;
        RECT 1.295 3.045 1.465 5.075 ;
        RECT 3.135 3.045 3.305 5.075 ;
      LAYER met1 ;
        RECT 3.995 0.725 4.285 0.955 ;
        RECT 4.070 0.955 4.210 3.290 ;
        RECT 3.840 3.290 4.210 3.430 ;
        RECT 3.840 3.430 3.980 3.570 ;
        RECT 3.150 3.570 3.980 3.710 ;
        RECT 3.150 3.710 3.365 3.805 ;
        RECT 1.235 3.805 1.525 3.850 ;
        RECT 3.075 3.805 3.365 3.850 ;
        RECT 1.235 3.850 3.365 3.990 ;
        RECT 1.235 3.990 1.525 4.035 ;
        RECT 3.075 3.990 3.365 4.035 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 0.375 0.085 1.005 0.645 ;
        RECT 0.375 0.645 0.545 2.070 ;
        RECT 0.375 3.045 0.545 5.355 ;
        RECT 2.215 3.045 2.385 5.355 ;
        RECT 4.055 3.045 4.225 5.355 ;
        RECT 0.000 5.355 4.600 5.525 ;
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
        RECT 4.055 0.755 4.225 0.925 ;
        RECT 1.295 3.835 1.465 4.005 ;
        RECT 3.135 3.835 3.305 4.005 ;
        RECT 0.145 5.355 0.315 5.525 ;
        RECT 0.605 5.355 0.775 5.525 ;
        RECT 1.065 5.355 1.235 5.525 ;
        RECT 1.525 5.355 1.695 5.525 ;
        RECT 1.985 5.355 2.155 5.525 ;
        RECT 2.445 5.355 2.615 5.525 ;
        RECT 2.905 5.355 3.075 5.525 ;
        RECT 3.365 5.355 3.535 5.525 ;
        RECT 3.825 5.355 3.995 5.525 ;
        RECT 4.285 5.355 4.455 5.525 ;
  END
END pl_nand4_4
END LIBRARY
