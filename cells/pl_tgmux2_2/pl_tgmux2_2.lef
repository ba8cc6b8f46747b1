VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pl_tgmux2_2
  CLASS CORE ;
  FOREIGN pl_tgmux2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 5.440 ;
  SYMMETRY X Y ;
  SITE plsite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.696300 ;
    PORT
      LAYER li1 ;
        RECT 4.055 0.405 4.225 0.735 ;
        RECT 4.055 4.055 4.225 5.065 ;
      LAYER met1 ;
        RECT 3.995 0.445 4.285 0.675 ;
        RECT 4.070 0.675 4.210 1.050 ;
        RECT 3.380 1.050 4.210 1.190 ;
        RECT 3.380 1.190 3.520 1.610 ;
        RECT 0.390 1.610 3.520 1.750 ;
        RECT 0.390 1.750 0.530 3.010 ;
        RECT 0.390 3.010 4.210 3.150 ;
        RECT 4.070 3.150 4.210 4.365 ;
        RECT 3.995 4.365 4.285 4.595 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.696300 ;
    PORT
      LAYER li1 ;
        RECT 5.895 0.405 6.065 0.735 ;
        RECT 5.895 4.055 6.065 5.065 ;
      LAYER met1 ;
        RECT 5.835 0.445 6.125 0.675 ;
        RECT 5.910 0.675 6.050 4.365 ;
        RECT 5.835 4.365 6.125 4.595 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.755600 ;
    PORT
      LAYER li1 ;
        RECT 5.435 0.890 5.605 1.220 ;
        RECT 0.835 2.295 1.005 2.625 ;
        RECT 4.515 2.295 4.685 2.625 ;
      LAYER met1 ;
        RECT 5.375 1.005 5.665 1.050 ;
        RECT 5.220 1.050 5.665 1.235 ;
        RECT 5.220 1.235 5.360 1.610 ;
        RECT 4.530 1.610 5.360 1.750 ;
        RECT 4.530 1.750 4.670 2.405 ;
        RECT 0.850 1.890 2.370 2.030 ;
        RECT 0.850 2.030 0.990 2.405 ;
        RECT 2.230 2.030 2.370 2.450 ;
        RECT 0.775 2.405 1.065 2.635 ;
        RECT 4.455 2.405 4.745 2.450 ;
        RECT 2.230 2.450 4.745 2.590 ;
        RECT 4.455 2.590 4.745 2.635 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.055 0.055 6.385 2.290 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.580 6.630 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 6.440 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.185000 ;
    PORT
      LAYER li1 ;
        RECT 2.215 0.355 2.385 1.365 ;
        RECT 0.835 0.755 1.005 1.875 ;
        RECT 0.835 1.875 1.465 2.045 ;
        RECT 1.295 2.045 1.465 3.555 ;
        RECT 1.295 3.555 1.925 3.725 ;
        RECT 1.755 3.725 1.925 4.055 ;
        RECT 1.755 4.055 2.385 4.285 ;
        RECT 2.215 4.285 2.385 5.065 ;
      LAYER met1 ;
        RECT 0.775 0.725 1.065 0.770 ;
        RECT 2.155 0.725 2.445 0.770 ;
        RECT 0.775 0.770 2.445 0.910 ;
        RECT 0.775 0.910 1.065 0.955 ;
        RECT 2.155 0.910 2.445 0.955 ;
        RECT 1.695 4.085 1.985 4.130 ;
        RECT 1.695 4.130 2.370 4.315 ;
        RECT 2.155 4.315 2.370 4.365 ;
        RECT 2.155 4.365 2.445 4.595 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 1.295 0.085 1.695 0.365 ;
        RECT 0.375 0.355 0.545 5.065 ;
        RECT 1.295 0.365 1.465 1.365 ;
        RECT 4.975 0.405 5.145 1.595 ;
        RECT 3.595 0.475 3.765 1.035 ;
        RECT 4.515 0.890 4.685 1.035 ;
        RECT 3.595 1.035 4.685 1.205 ;
        RECT 4.515 1.205 4.685 1.220 ;
        RECT 1.755 1.595 5.145 1.765 ;
        RECT 1.755 1.765 1.925 2.625 ;
        RECT 4.975 1.765 5.145 2.995 ;
        RECT 5.435 2.295 5.605 2.625 ;
        RECT 4.975 2.995 5.605 3.165 ;
        RECT 3.595 3.555 4.685 3.725 ;
        RECT 1.295 4.055 1.465 4.955 ;
        RECT 3.135 4.055 3.305 5.355 ;
        RECT 4.975 4.055 5.145 5.065 ;
        RECT 1.295 4.955 1.925 5.235 ;
        RECT 1.295 5.235 2.385 5.355 ;
        RECT 0.000 5.355 6.440 5.525 ;
      LAYER met1 ;
        RECT 3.535 0.445 3.825 0.490 ;
        RECT 2.690 0.490 3.825 0.630 ;
        RECT 2.690 0.630 2.830 1.330 ;
        RECT 3.535 0.630 3.825 0.675 ;
        RECT 0.315 0.725 0.605 0.955 ;
        RECT 0.390 0.955 0.530 1.330 ;
        RECT 0.390 1.330 2.830 1.470 ;
        RECT 5.375 2.405 5.665 2.450 ;
        RECT 4.990 2.450 5.665 2.635 ;
        RECT 4.990 2.635 5.130 3.010 ;
        RECT 5.375 2.965 5.665 3.195 ;
        RECT 4.530 3.010 5.130 3.150 ;
        RECT 4.530 3.150 4.670 3.525 ;
        RECT 5.375 3.195 5.590 3.290 ;
        RECT 4.990 3.290 5.590 3.430 ;
        RECT 4.990 3.430 5.130 4.365 ;
        RECT 0.315 3.525 0.605 3.570 ;
        RECT 3.535 3.525 3.825 3.570 ;
        RECT 4.455 3.525 4.745 3.755 ;
        RECT 0.315 3.570 3.825 3.710 ;
        RECT 0.315 3.710 0.605 3.755 ;
        RECT 3.535 3.710 3.825 3.755 ;
        RECT 0.390 3.755 0.530 4.365 ;
        RECT 0.315 4.365 0.605 4.595 ;
        RECT 4.915 4.365 5.205 4.595 ;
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
        RECT 3.595 0.475 3.765 0.645 ;
        RECT 4.055 0.475 4.225 0.645 ;
        RECT 5.895 0.475 6.065 0.645 ;
        RECT 0.375 0.755 0.545 0.925 ;
        RECT 0.835 0.755 1.005 0.925 ;
        RECT 2.215 0.755 2.385 0.925 ;
        RECT 5.435 1.035 5.605 1.205 ;
        RECT 0.835 2.435 1.005 2.605 ;
        RECT 4.515 2.435 4.685 2.605 ;
        RECT 5.435 2.435 5.605 2.605 ;
        RECT 5.435 2.995 5.605 3.165 ;
        RECT 0.375 3.555 0.545 3.725 ;
        RECT 3.595 3.555 3.765 3.725 ;
        RECT 4.515 3.555 4.685 3.725 ;
        RECT 1.755 4.115 1.925 4.285 ;
        RECT 0.375 4.395 0.545 4.565 ;
        RECT 2.215 4.395 2.385 4.565 ;
        RECT 4.055 4.395 4.225 4.565 ;
        RECT 4.975 4.395 5.145 4.565 ;
        RECT 5.895 4.395 6.065 4.565 ;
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
        RECT 4.745 5.355 4.915 5.525 ;
        RECT 5.205 5.355 5.375 5.525 ;
        RECT 5.665 5.355 5.835 5.525 ;
        RECT 6.125 5.355 6.295 5.525 ;
  END
END pl_tgmux2_2
END LIBRARY
