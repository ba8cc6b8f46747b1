VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pl_pgen_1
  CLASS CORE ;
  FOREIGN pl_pgen_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 5.440 ;
  SYMMETRY X Y ;
  SITE plsite ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.850000 ;
    PORT
      LAYER li1 ;
        RECT 4.515 2.295 4.685 2.625 ;
        RECT 6.355 2.295 6.525 2.625 ;
      LAYER met1 ;
        RECT 4.455 2.405 4.745 2.450 ;
        RECT 6.295 2.405 6.585 2.450 ;
        RECT 4.455 2.450 6.585 2.590 ;
        RECT 4.455 2.590 4.745 2.635 ;
        RECT 6.295 2.590 6.585 2.635 ;
    END
  END CLK
  PIN P
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 2.405000 ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.355 0.545 1.365 ;
        RECT 2.215 0.355 2.385 1.365 ;
        RECT 0.375 4.055 0.545 5.065 ;
        RECT 2.215 4.055 2.385 5.065 ;
      LAYER met1 ;
        RECT 0.315 0.725 0.605 0.770 ;
        RECT 2.155 0.725 2.445 0.770 ;
        RECT 0.315 0.770 2.445 0.910 ;
        RECT 0.315 0.910 0.605 0.955 ;
        RECT 2.155 0.910 2.445 0.955 ;
        RECT 0.390 0.955 0.530 4.365 ;
        RECT 0.315 4.365 0.605 4.410 ;
        RECT 2.155 4.365 2.445 4.410 ;
        RECT 0.315 4.410 2.445 4.550 ;
        RECT 0.315 4.550 0.605 4.595 ;
        RECT 2.155 4.550 2.445 4.595 ;
    END
  END P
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
        RECT 3.135 0.085 3.535 0.365 ;
        RECT 6.585 0.085 6.985 0.365 ;
        RECT 8.425 0.085 8.825 0.365 ;
        RECT 4.975 0.355 5.145 1.365 ;
        RECT 3.135 0.365 3.305 1.365 ;
        RECT 6.815 0.365 6.985 0.735 ;
        RECT 8.655 0.365 8.825 0.735 ;
        RECT 5.895 0.405 6.065 0.735 ;
        RECT 7.735 0.405 7.905 0.735 ;
        RECT 9.575 0.405 9.745 0.735 ;
        RECT 1.755 2.295 1.925 2.625 ;
        RECT 3.595 2.295 3.765 2.625 ;
        RECT 7.275 2.295 7.445 2.625 ;
        RECT 9.115 2.295 9.285 2.625 ;
        RECT 3.595 2.995 4.685 3.165 ;
        RECT 5.435 3.555 6.525 3.725 ;
        RECT 7.275 3.555 8.365 3.725 ;
        RECT 1.295 4.055 1.465 4.955 ;
        RECT 3.135 4.055 3.305 4.955 ;
        RECT 4.055 4.055 4.225 5.065 ;
        RECT 4.975 4.055 5.145 5.235 ;
        RECT 5.895 4.675 6.065 5.015 ;
        RECT 7.735 4.675 7.905 5.015 ;
        RECT 9.575 4.675 9.745 5.015 ;
        RECT 6.815 4.685 6.985 4.955 ;
        RECT 8.655 4.685 8.825 4.955 ;
        RECT 1.295 4.955 1.925 5.235 ;
        RECT 3.135 4.955 3.765 5.235 ;
        RECT 6.355 4.955 6.985 5.235 ;
        RECT 8.195 4.955 8.825 5.235 ;
        RECT 1.295 5.235 8.825 5.355 ;
        RECT 0.000 5.355 10.120 5.525 ;
      LAYER met1 ;
        RECT 5.835 0.445 6.125 0.675 ;
        RECT 7.675 0.445 7.965 0.675 ;
        RECT 9.515 0.445 9.805 0.675 ;
        RECT 5.910 0.675 6.050 1.610 ;
        RECT 7.750 0.675 7.890 1.050 ;
        RECT 9.590 0.675 9.730 3.570 ;
        RECT 4.915 0.725 5.205 0.955 ;
        RECT 4.990 0.955 5.130 1.330 ;
        RECT 7.750 1.050 8.120 1.190 ;
        RECT 7.980 1.190 8.120 1.610 ;
        RECT 4.300 1.330 5.130 1.470 ;
        RECT 4.300 1.470 4.440 1.890 ;
        RECT 5.910 1.610 6.740 1.750 ;
        RECT 7.980 1.610 8.580 1.750 ;
        RECT 6.600 1.750 6.740 1.890 ;
        RECT 8.440 1.750 8.580 1.890 ;
        RECT 3.150 1.890 4.440 2.030 ;
        RECT 6.600 1.890 6.970 2.030 ;
        RECT 8.440 1.890 8.810 2.030 ;
        RECT 3.150 2.030 3.290 2.450 ;
        RECT 4.070 2.030 4.210 4.365 ;
        RECT 6.830 2.030 6.970 2.405 ;
        RECT 8.670 2.030 8.810 2.405 ;
        RECT 1.695 2.405 1.985 2.450 ;
        RECT 3.535 2.405 3.825 2.635 ;
        RECT 6.830 2.405 7.505 2.635 ;
        RECT 8.670 2.405 9.345 2.450 ;
        RECT 1.695 2.450 3.290 2.590 ;
        RECT 7.750 2.450 9.345 2.590 ;
        RECT 1.695 2.590 1.985 2.635 ;
        RECT 7.750 2.590 7.890 4.645 ;
        RECT 9.055 2.590 9.345 2.635 ;
        RECT 3.610 2.635 3.750 2.965 ;
        RECT 6.830 2.635 6.970 3.010 ;
        RECT 3.535 2.965 3.825 3.195 ;
        RECT 4.455 2.965 4.745 3.010 ;
        RECT 4.455 3.010 5.590 3.150 ;
        RECT 5.910 3.010 6.970 3.150 ;
        RECT 4.455 3.150 4.745 3.195 ;
        RECT 5.450 3.150 5.590 3.525 ;
        RECT 5.910 3.150 6.050 4.645 ;
        RECT 5.375 3.525 5.665 3.755 ;
        RECT 6.295 3.525 6.585 3.570 ;
        RECT 7.215 3.525 7.505 3.570 ;
        RECT 8.135 3.525 8.425 3.570 ;
        RECT 6.295 3.570 7.505 3.710 ;
        RECT 8.135 3.570 9.730 3.710 ;
        RECT 6.295 3.710 6.585 3.755 ;
        RECT 7.215 3.710 7.505 3.755 ;
        RECT 8.135 3.710 8.425 3.755 ;
        RECT 9.590 3.710 9.730 4.645 ;
        RECT 3.995 4.365 4.285 4.595 ;
        RECT 5.835 4.645 6.125 4.875 ;
        RECT 7.675 4.645 7.965 4.875 ;
        RECT 9.515 4.645 9.805 4.875 ;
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
        RECT 7.735 0.475 7.905 0.645 ;
        RECT 9.575 0.475 9.745 0.645 ;
        RECT 0.375 0.755 0.545 0.925 ;
        RECT 2.215 0.755 2.385 0.925 ;
        RECT 4.975 0.755 5.145 0.925 ;
        RECT 1.755 2.435 1.925 2.605 ;
        RECT 3.595 2.435 3.765 2.605 ;
        RECT 4.515 2.435 4.685 2.605 ;
        RECT 6.355 2.435 6.525 2.605 ;
        RECT 7.275 2.435 7.445 2.605 ;
        RECT 9.115 2.435 9.285 2.605 ;
        RECT 3.595 2.995 3.765 3.165 ;
        RECT 4.515 2.995 4.685 3.165 ;
        RECT 5.435 3.555 5.605 3.725 ;
        RECT 6.355 3.555 6.525 3.725 ;
        RECT 7.275 3.555 7.445 3.725 ;
        RECT 8.195 3.555 8.365 3.725 ;
        RECT 0.375 4.395 0.545 4.565 ;
        RECT 2.215 4.395 2.385 4.565 ;
        RECT 4.055 4.395 4.225 4.565 ;
        RECT 5.895 4.675 6.065 4.845 ;
        RECT 7.735 4.675 7.905 4.845 ;
        RECT 9.575 4.675 9.745 4.845 ;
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
END pl_pgen_1
END LIBRARY
