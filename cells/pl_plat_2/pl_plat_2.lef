VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pl_plat_2
  CLASS CORE ;
  FOREIGN pl_plat_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 5.440 ;
  SYMMETRY X Y ;
  SITE plsite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.392600 ;
    PORT
      LAYER li1 ;
        RECT 3.135 0.445 3.305 2.605 ;
        RECT 3.135 4.055 3.305 5.065 ;
        RECT 4.975 4.055 5.145 5.065 ;
      LAYER met1 ;
        RECT 3.075 2.405 3.365 2.635 ;
        RECT 3.150 2.635 3.290 3.850 ;
        RECT 3.150 3.850 4.670 3.990 ;
        RECT 3.150 3.990 3.290 4.365 ;
        RECT 4.530 3.990 4.670 4.365 ;
        RECT 3.075 4.365 3.365 4.595 ;
        RECT 4.530 4.365 5.205 4.550 ;
        RECT 4.915 4.550 5.205 4.595 ;
    END
  END D
  PIN P
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.581200 ;
    PORT
      LAYER li1 ;
        RECT 3.595 1.310 3.765 1.640 ;
        RECT 2.675 1.315 2.845 1.595 ;
        RECT 1.755 1.595 2.845 1.765 ;
        RECT 0.835 2.295 1.005 2.625 ;
      LAYER met1 ;
        RECT 2.615 1.285 2.905 1.330 ;
        RECT 3.535 1.285 3.825 1.330 ;
        RECT 2.615 1.330 3.825 1.470 ;
        RECT 2.615 1.470 2.905 1.515 ;
        RECT 3.535 1.470 3.825 1.515 ;
        RECT 1.695 1.565 1.985 1.610 ;
        RECT 0.850 1.610 1.985 1.750 ;
        RECT 0.850 1.750 0.990 2.405 ;
        RECT 1.695 1.750 1.985 1.795 ;
        RECT 0.775 2.405 1.065 2.635 ;
    END
  END P
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.185000 ;
    PORT
      LAYER li1 ;
        RECT 8.655 0.355 8.825 1.365 ;
        RECT 8.655 4.055 8.825 5.065 ;
      LAYER met1 ;
        RECT 8.595 0.725 8.885 0.955 ;
        RECT 8.670 0.955 8.810 4.365 ;
        RECT 8.595 4.365 8.885 4.595 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.055 0.055 10.065 2.290 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.580 10.310 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 10.120 5.680 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.120 0.085 ;
        RECT 1.295 0.085 1.465 1.365 ;
        RECT 6.355 0.085 7.905 0.365 ;
        RECT 0.375 0.355 0.545 1.365 ;
        RECT 2.215 0.355 2.385 1.365 ;
        RECT 6.815 0.365 6.985 0.735 ;
        RECT 7.735 0.365 7.905 1.365 ;
        RECT 5.895 0.405 6.065 0.735 ;
        RECT 4.055 0.445 4.225 1.115 ;
        RECT 4.515 1.875 4.685 3.165 ;
        RECT 1.755 2.295 1.925 2.435 ;
        RECT 3.595 2.295 3.765 2.625 ;
        RECT 6.355 2.295 6.525 2.625 ;
        RECT 8.195 2.295 8.365 2.625 ;
        RECT 1.755 2.435 2.845 2.605 ;
        RECT 1.755 2.605 1.925 2.625 ;
        RECT 1.755 2.995 3.765 3.165 ;
        RECT 4.055 3.275 4.225 3.555 ;
        RECT 2.675 3.555 4.225 3.725 ;
        RECT 4.055 3.725 4.225 5.065 ;
        RECT 0.375 4.055 0.545 5.065 ;
        RECT 1.295 4.055 1.465 4.955 ;
        RECT 2.215 4.055 2.385 5.065 ;
        RECT 5.895 4.055 6.065 5.065 ;
        RECT 6.815 4.055 6.985 4.955 ;
        RECT 7.735 4.055 7.905 4.955 ;
        RECT 9.575 4.055 9.745 4.955 ;
        RECT 1.295 4.955 1.925 5.235 ;
        RECT 6.355 4.955 7.905 5.235 ;
        RECT 9.115 4.955 9.745 5.235 ;
        RECT 1.295 5.235 9.745 5.355 ;
        RECT 0.000 5.355 10.120 5.525 ;
      LAYER met1 ;
        RECT 5.835 0.445 6.125 0.490 ;
        RECT 4.070 0.490 6.125 0.630 ;
        RECT 4.070 0.630 4.285 0.725 ;
        RECT 5.835 0.630 6.125 0.675 ;
        RECT 0.315 0.725 0.605 0.955 ;
        RECT 2.155 0.725 2.445 0.955 ;
        RECT 3.995 0.725 4.285 0.955 ;
        RECT 0.390 0.955 0.530 3.010 ;
        RECT 2.230 0.955 2.370 1.890 ;
        RECT 4.070 0.955 4.210 1.610 ;
        RECT 4.070 1.610 4.670 1.750 ;
        RECT 4.455 1.750 4.670 1.845 ;
        RECT 4.455 1.845 4.745 2.075 ;
        RECT 2.230 1.890 4.210 2.030 ;
        RECT 2.230 2.030 2.370 4.365 ;
        RECT 4.070 2.030 4.210 2.450 ;
        RECT 2.615 2.405 2.905 2.635 ;
        RECT 3.535 2.405 3.825 2.635 ;
        RECT 6.295 2.405 6.585 2.450 ;
        RECT 8.135 2.405 8.425 2.450 ;
        RECT 4.070 2.450 8.425 2.590 ;
        RECT 6.295 2.590 6.585 2.635 ;
        RECT 8.135 2.590 8.425 2.635 ;
        RECT 2.690 2.635 2.830 3.525 ;
        RECT 3.610 2.635 3.750 2.965 ;
        RECT 1.695 2.965 1.985 3.010 ;
        RECT 3.535 2.965 3.825 3.195 ;
        RECT 4.455 2.965 4.745 3.010 ;
        RECT 0.390 3.010 1.985 3.150 ;
        RECT 4.070 3.010 4.745 3.195 ;
        RECT 0.390 3.150 0.530 4.365 ;
        RECT 1.695 3.150 1.985 3.195 ;
        RECT 4.070 3.195 4.670 3.245 ;
        RECT 3.995 3.245 4.670 3.475 ;
        RECT 4.530 3.475 4.670 3.570 ;
        RECT 2.615 3.525 2.905 3.755 ;
        RECT 4.530 3.570 5.130 3.710 ;
        RECT 4.990 3.710 5.130 3.850 ;
        RECT 4.990 3.850 5.590 3.990 ;
        RECT 5.450 3.990 5.590 4.365 ;
        RECT 0.315 4.365 0.605 4.595 ;
        RECT 2.155 4.365 2.445 4.595 ;
        RECT 5.450 4.365 6.125 4.550 ;
        RECT 5.835 4.550 6.125 4.595 ;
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
        RECT 8.885 -0.085 9.055 0.085 ;
        RECT 9.345 -0.085 9.515 0.085 ;
        RECT 9.805 -0.085 9.975 0.085 ;
        RECT 5.895 0.475 6.065 0.645 ;
        RECT 0.375 0.755 0.545 0.925 ;
        RECT 2.215 0.755 2.385 0.925 ;
        RECT 4.055 0.755 4.225 0.925 ;
        RECT 8.655 0.755 8.825 0.925 ;
        RECT 2.675 1.315 2.845 1.485 ;
        RECT 3.595 1.315 3.765 1.485 ;
        RECT 1.755 1.595 1.925 1.765 ;
        RECT 4.515 1.875 4.685 2.045 ;
        RECT 0.835 2.435 1.005 2.605 ;
        RECT 2.675 2.435 2.845 2.605 ;
        RECT 3.135 2.435 3.305 2.605 ;
        RECT 3.595 2.435 3.765 2.605 ;
        RECT 6.355 2.435 6.525 2.605 ;
        RECT 8.195 2.435 8.365 2.605 ;
        RECT 1.755 2.995 1.925 3.165 ;
        RECT 3.595 2.995 3.765 3.165 ;
        RECT 4.515 2.995 4.685 3.165 ;
        RECT 4.055 3.275 4.225 3.445 ;
        RECT 2.675 3.555 2.845 3.725 ;
        RECT 0.375 4.395 0.545 4.565 ;
        RECT 2.215 4.395 2.385 4.565 ;
        RECT 3.135 4.395 3.305 4.565 ;
        RECT 4.975 4.395 5.145 4.565 ;
        RECT 5.895 4.395 6.065 4.565 ;
        RECT 8.655 4.395 8.825 4.565 ;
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
        RECT 6.585 5.355 6.755 5.525 ;
        RECT 7.045 5.355 7.215 5.525 ;
        RECT 7.505 5.355 7.675 5.525 ;
        RECT 7.965 5.355 8.135 5.525 ;
        RECT 8.425 5.355 8.595 5.525 ;
        RECT 8.885 5.355 9.055 5.525 ;
        RECT 9.345 5.355 9.515 5.525 ;
        RECT 9.805 5.355 9.975 5.525 ;
  END
END pl_plat_2
END LIBRARY
