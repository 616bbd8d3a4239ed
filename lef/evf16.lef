# evf16 cell library, written by evf lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO evf16__dfxtp_4
  CLASS CORE ;
  FOREIGN evf16__dfxtp_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 5.440 ;
  SYMMETRY X Y ;
  SITE evf16site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 6.125 4.675 6.295 5.015 ;
        RECT 5.895 4.505 6.295 4.675 ;
        RECT 5.895 4.165 6.065 4.505 ;
        RECT 0.525 1.785 1.005 1.955 ;
      LAYER met1 ;
        RECT 5.835 4.320 6.125 4.365 ;
        RECT 4.070 4.180 6.125 4.320 ;
        RECT 4.070 3.640 4.210 4.180 ;
        RECT 5.835 4.135 6.125 4.180 ;
        RECT 0.850 3.500 4.210 3.640 ;
        RECT 0.850 1.985 0.990 3.500 ;
        RECT 0.775 1.755 1.065 1.985 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 2.595 2.465 2.925 2.635 ;
        RECT 2.675 2.295 2.845 2.465 ;
        RECT 2.675 2.125 3.075 2.295 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.085 1.005 1.600 ;
        RECT 2.445 0.085 2.615 1.600 ;
        RECT 4.975 0.085 5.145 1.600 ;
        RECT 7.275 0.085 7.445 1.600 ;
        RECT 8.655 0.085 8.825 1.600 ;
        RECT 0.000 -0.085 9.660 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.205 0.810 9.455 1.720 ;
        RECT 4.745 -0.085 4.915 0.810 ;
        RECT 7.355 0.170 8.745 0.810 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.400 9.850 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 9.660 5.525 ;
        RECT 0.835 2.895 1.005 5.355 ;
        RECT 2.445 2.895 2.615 5.355 ;
        RECT 4.975 2.895 5.145 5.355 ;
        RECT 7.275 2.895 7.445 5.355 ;
        RECT 8.655 2.895 8.825 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 9.660 5.680 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.019900 ;
    PORT
      LAYER li1 ;
        RECT 7.965 2.465 8.135 4.915 ;
        RECT 7.965 0.440 8.135 1.450 ;
      LAYER met1 ;
        RECT 7.905 2.435 8.195 2.665 ;
        RECT 7.980 1.305 8.120 2.435 ;
        RECT 7.905 1.075 8.195 1.305 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 3.135 4.505 4.225 4.675 ;
        RECT 3.135 3.995 3.305 4.505 ;
        RECT 4.055 3.995 4.225 4.505 ;
        RECT 0.375 2.635 0.545 3.995 ;
        RECT 1.295 2.895 1.465 3.905 ;
        RECT 1.985 2.635 2.155 3.905 ;
        RECT 2.905 3.825 3.305 3.995 ;
        RECT 3.595 2.895 3.765 3.995 ;
        RECT 4.055 3.825 4.685 3.995 ;
        RECT 4.055 2.635 4.225 3.825 ;
        RECT 5.435 3.145 5.605 4.675 ;
        RECT 6.125 3.825 6.985 3.995 ;
        RECT 6.125 2.895 6.295 3.825 ;
        RECT 9.115 2.975 9.285 3.905 ;
        RECT 9.115 2.805 9.515 2.975 ;
        RECT 0.375 2.465 1.315 2.635 ;
        RECT 1.755 2.465 2.155 2.635 ;
        RECT 3.285 2.465 3.615 2.635 ;
        RECT 3.975 2.465 4.305 2.635 ;
        RECT 5.125 2.465 5.455 2.635 ;
        RECT 5.815 2.465 6.145 2.635 ;
        RECT 6.505 2.465 6.835 2.635 ;
        RECT 9.345 2.465 9.515 2.805 ;
        RECT 1.755 2.125 1.925 2.465 ;
        RECT 4.745 1.955 4.915 2.295 ;
        RECT 8.195 2.125 8.595 2.295 ;
        RECT 8.195 1.955 8.365 2.125 ;
        RECT 8.885 1.955 9.055 2.295 ;
        RECT 0.375 0.930 0.545 1.600 ;
        RECT 1.295 0.930 1.465 1.955 ;
        RECT 2.135 1.785 2.465 1.955 ;
        RECT 3.135 1.785 3.615 1.955 ;
        RECT 3.975 1.785 4.305 1.955 ;
        RECT 4.665 1.785 4.995 1.955 ;
        RECT 5.435 1.785 6.145 1.955 ;
        RECT 6.505 1.785 6.835 1.955 ;
        RECT 7.655 1.785 8.445 1.955 ;
        RECT 8.805 1.785 9.135 1.955 ;
        RECT 1.985 1.275 2.155 1.600 ;
        RECT 1.755 1.105 2.155 1.275 ;
        RECT 1.985 0.930 2.155 1.105 ;
        RECT 3.135 0.595 3.305 1.785 ;
        RECT 3.595 1.275 3.765 1.600 ;
        RECT 3.595 1.105 4.685 1.275 ;
        RECT 3.595 0.930 3.765 1.105 ;
        RECT 6.125 0.765 6.295 1.600 ;
        RECT 2.905 0.425 3.305 0.595 ;
        RECT 6.585 0.425 6.755 1.785 ;
        RECT 9.115 1.275 9.285 1.600 ;
        RECT 9.115 1.105 9.515 1.275 ;
        RECT 9.115 0.930 9.285 1.105 ;
      LAYER met1 ;
        RECT 5.375 4.660 5.665 4.705 ;
        RECT 3.610 4.520 6.510 4.660 ;
        RECT 3.610 4.025 3.750 4.520 ;
        RECT 5.375 4.475 5.665 4.520 ;
        RECT 0.315 3.980 0.605 4.025 ;
        RECT 2.845 3.980 3.135 4.025 ;
        RECT 0.315 3.840 3.135 3.980 ;
        RECT 0.315 3.795 0.605 3.840 ;
        RECT 2.845 3.795 3.135 3.840 ;
        RECT 3.535 3.795 3.825 4.025 ;
        RECT 4.455 3.980 4.745 4.025 ;
        RECT 4.455 3.840 6.050 3.980 ;
        RECT 4.455 3.795 4.745 3.840 ;
        RECT 1.235 3.115 1.525 3.345 ;
        RECT 1.925 3.300 2.215 3.345 ;
        RECT 5.375 3.300 5.665 3.345 ;
        RECT 1.925 3.160 4.900 3.300 ;
        RECT 1.925 3.115 2.215 3.160 ;
        RECT 0.315 2.435 0.605 2.665 ;
        RECT 1.310 2.620 1.450 3.115 ;
        RECT 3.305 2.620 3.595 2.665 ;
        RECT 1.310 2.480 4.210 2.620 ;
        RECT 0.390 1.305 0.530 2.435 ;
        RECT 1.310 1.985 1.450 2.480 ;
        RECT 3.305 2.435 3.595 2.480 ;
        RECT 1.695 2.095 1.985 2.325 ;
        RECT 1.235 1.755 1.525 1.985 ;
        RECT 1.770 1.305 1.910 2.095 ;
        RECT 4.070 1.985 4.210 2.480 ;
        RECT 4.760 2.325 4.900 3.160 ;
        RECT 5.220 3.115 5.665 3.300 ;
        RECT 5.220 2.665 5.360 3.115 ;
        RECT 5.910 2.665 6.050 3.840 ;
        RECT 6.370 3.300 6.510 4.520 ;
        RECT 6.755 3.980 7.045 4.025 ;
        RECT 6.755 3.840 7.660 3.980 ;
        RECT 6.755 3.795 7.045 3.840 ;
        RECT 7.520 3.300 7.660 3.840 ;
        RECT 6.370 3.160 7.200 3.300 ;
        RECT 5.145 2.435 5.435 2.665 ;
        RECT 5.835 2.435 6.125 2.665 ;
        RECT 6.525 2.435 6.815 2.665 ;
        RECT 4.685 2.095 4.975 2.325 ;
        RECT 2.155 1.755 2.445 1.985 ;
        RECT 3.995 1.940 4.285 1.985 ;
        RECT 5.375 1.940 5.665 1.985 ;
        RECT 6.600 1.940 6.740 2.435 ;
        RECT 3.995 1.800 6.740 1.940 ;
        RECT 3.995 1.755 4.285 1.800 ;
        RECT 5.375 1.755 5.665 1.800 ;
        RECT 0.315 1.260 0.605 1.305 ;
        RECT 0.315 1.120 1.450 1.260 ;
        RECT 0.315 1.075 0.605 1.120 ;
        RECT 1.310 0.580 1.450 1.120 ;
        RECT 1.695 1.075 1.985 1.305 ;
        RECT 2.230 1.260 2.370 1.755 ;
        RECT 4.455 1.260 4.745 1.305 ;
        RECT 7.060 1.260 7.200 3.160 ;
        RECT 2.230 1.120 7.200 1.260 ;
        RECT 7.520 3.160 9.040 3.300 ;
        RECT 4.455 1.075 4.745 1.120 ;
        RECT 6.065 0.920 6.355 0.965 ;
        RECT 7.520 0.920 7.660 3.160 ;
        RECT 8.900 2.325 9.040 3.160 ;
        RECT 9.285 2.435 9.575 2.665 ;
        RECT 8.365 2.095 8.655 2.325 ;
        RECT 8.825 2.095 9.115 2.325 ;
        RECT 8.440 1.600 8.580 2.095 ;
        RECT 9.360 1.600 9.500 2.435 ;
        RECT 8.440 1.460 9.500 1.600 ;
        RECT 9.360 1.305 9.500 1.460 ;
        RECT 9.285 1.075 9.575 1.305 ;
        RECT 6.065 0.780 7.660 0.920 ;
        RECT 6.065 0.735 6.355 0.780 ;
        RECT 2.845 0.580 3.135 0.625 ;
        RECT 6.525 0.580 6.815 0.625 ;
        RECT 1.310 0.440 6.815 0.580 ;
        RECT 2.845 0.395 3.135 0.440 ;
        RECT 6.525 0.395 6.815 0.440 ;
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
        RECT 2.905 0.425 3.075 0.595 ;
        RECT 6.585 0.425 6.755 0.595 ;
        RECT 6.125 0.765 6.295 0.935 ;
        RECT 0.375 1.105 0.545 1.275 ;
        RECT 1.755 1.105 1.925 1.275 ;
        RECT 4.515 1.105 4.685 1.275 ;
        RECT 7.965 1.105 8.135 1.275 ;
        RECT 9.345 1.105 9.515 1.275 ;
        RECT 0.835 1.785 1.005 1.955 ;
        RECT 1.295 1.785 1.465 1.955 ;
        RECT 2.215 1.785 2.385 1.955 ;
        RECT 4.055 1.785 4.225 1.955 ;
        RECT 5.435 1.785 5.605 1.955 ;
        RECT 1.755 2.125 1.925 2.295 ;
        RECT 4.745 2.125 4.915 2.295 ;
        RECT 8.425 2.125 8.595 2.295 ;
        RECT 8.885 2.125 9.055 2.295 ;
        RECT 0.375 2.465 0.545 2.635 ;
        RECT 3.365 2.465 3.535 2.635 ;
        RECT 5.205 2.465 5.375 2.635 ;
        RECT 5.895 2.465 6.065 2.635 ;
        RECT 6.585 2.465 6.755 2.635 ;
        RECT 7.965 2.465 8.135 2.635 ;
        RECT 9.345 2.465 9.515 2.635 ;
        RECT 1.295 3.145 1.465 3.315 ;
        RECT 1.985 3.145 2.155 3.315 ;
        RECT 5.435 3.145 5.605 3.315 ;
        RECT 0.375 3.825 0.545 3.995 ;
        RECT 2.905 3.825 3.075 3.995 ;
        RECT 3.595 3.825 3.765 3.995 ;
        RECT 4.515 3.825 4.685 3.995 ;
        RECT 6.815 3.825 6.985 3.995 ;
        RECT 5.895 4.165 6.065 4.335 ;
        RECT 5.435 4.505 5.605 4.675 ;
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
  END
END evf16__dfxtp_4

MACRO evf16__ebufn_8
  CLASS CORE ;
  FOREIGN evf16__ebufn_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE evf16site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.477000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 4.845 0.545 5.015 ;
        RECT 4.975 2.125 5.455 2.295 ;
        RECT 5.125 1.785 5.455 2.125 ;
      LAYER met1 ;
        RECT 0.315 5.000 0.605 5.045 ;
        RECT 0.315 4.860 4.900 5.000 ;
        RECT 0.315 4.815 0.605 4.860 ;
        RECT 4.760 4.660 4.900 4.860 ;
        RECT 4.760 4.520 5.130 4.660 ;
        RECT 4.990 2.325 5.130 4.520 ;
        RECT 4.915 2.095 5.205 2.325 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.518000 ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.465 0.855 2.635 ;
        RECT 1.215 2.465 1.545 2.635 ;
        RECT 3.975 2.465 4.765 2.635 ;
      LAYER met1 ;
        RECT 1.540 3.160 4.210 3.300 ;
        RECT 1.540 2.665 1.680 3.160 ;
        RECT 4.070 2.665 4.210 3.160 ;
        RECT 1.235 2.480 1.680 2.665 ;
        RECT 1.235 2.435 1.525 2.480 ;
        RECT 3.995 2.435 4.285 2.665 ;
    END
  END TE_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.085 1.005 1.505 ;
        RECT 3.825 0.085 3.995 1.450 ;
        RECT 4.975 0.085 5.145 1.465 ;
        RECT 0.000 -0.085 5.980 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.205 0.620 5.775 1.720 ;
        RECT 0.915 0.200 5.775 0.620 ;
        RECT 0.915 0.170 5.065 0.200 ;
        RECT 2.905 -0.085 3.075 0.170 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.400 6.170 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 5.980 5.525 ;
        RECT 0.835 3.035 1.005 5.355 ;
        RECT 3.825 2.885 3.995 5.355 ;
        RECT 4.975 3.015 5.145 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 5.980 5.680 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.039800 ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.465 2.155 4.915 ;
        RECT 2.905 2.465 3.075 4.915 ;
        RECT 1.985 0.440 2.155 1.450 ;
        RECT 2.905 0.440 3.075 1.450 ;
      LAYER met1 ;
        RECT 1.925 2.620 2.215 2.665 ;
        RECT 2.845 2.620 3.135 2.665 ;
        RECT 1.925 2.480 3.135 2.620 ;
        RECT 1.925 2.435 2.215 2.480 ;
        RECT 2.845 2.435 3.135 2.480 ;
        RECT 2.000 0.965 2.140 2.435 ;
        RECT 1.925 0.920 2.215 0.965 ;
        RECT 2.845 0.920 3.135 0.965 ;
        RECT 1.925 0.780 3.135 0.920 ;
        RECT 1.925 0.735 2.215 0.780 ;
        RECT 2.845 0.735 3.135 0.780 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.375 3.315 0.545 4.045 ;
        RECT 0.145 3.145 0.545 3.315 ;
        RECT 0.375 3.035 0.545 3.145 ;
        RECT 1.525 2.885 1.695 4.915 ;
        RECT 2.445 2.885 2.615 4.915 ;
        RECT 3.365 2.885 3.535 4.915 ;
        RECT 4.285 2.885 4.455 4.915 ;
        RECT 5.435 2.805 5.605 4.705 ;
        RECT 3.595 1.955 3.765 2.295 ;
        RECT 0.145 1.785 1.545 1.955 ;
        RECT 2.135 1.785 2.925 1.955 ;
        RECT 3.595 1.785 4.765 1.955 ;
        RECT 0.375 0.835 0.545 1.785 ;
        RECT 1.525 0.425 1.695 1.450 ;
        RECT 2.445 0.425 2.615 1.450 ;
        RECT 3.365 0.425 3.535 1.450 ;
        RECT 4.285 0.425 4.455 1.450 ;
        RECT 5.435 0.455 5.605 1.465 ;
      LAYER met1 ;
        RECT 1.465 4.660 1.755 4.705 ;
        RECT 2.385 4.660 2.675 4.705 ;
        RECT 3.305 4.660 3.595 4.705 ;
        RECT 4.225 4.660 4.515 4.705 ;
        RECT 1.465 4.520 4.515 4.660 ;
        RECT 1.465 4.475 1.755 4.520 ;
        RECT 2.385 4.475 2.675 4.520 ;
        RECT 3.305 4.475 3.595 4.520 ;
        RECT 4.225 4.475 4.515 4.520 ;
        RECT 1.080 3.840 4.670 3.980 ;
        RECT 0.085 3.300 0.375 3.345 ;
        RECT 1.080 3.300 1.220 3.840 ;
        RECT 0.085 3.160 1.220 3.300 ;
        RECT 0.085 3.115 0.375 3.160 ;
        RECT 0.160 1.985 0.300 3.115 ;
        RECT 3.535 2.280 3.825 2.325 ;
        RECT 4.530 2.280 4.670 3.840 ;
        RECT 5.375 2.775 5.665 3.005 ;
        RECT 3.535 2.140 4.670 2.280 ;
        RECT 3.535 2.095 3.825 2.140 ;
        RECT 0.085 1.755 0.375 1.985 ;
        RECT 2.615 1.940 2.905 1.985 ;
        RECT 5.450 1.940 5.590 2.775 ;
        RECT 2.615 1.800 5.590 1.940 ;
        RECT 2.615 1.755 2.905 1.800 ;
        RECT 5.450 1.305 5.590 1.800 ;
        RECT 5.375 1.075 5.665 1.305 ;
        RECT 1.465 0.580 1.755 0.625 ;
        RECT 2.385 0.580 2.675 0.625 ;
        RECT 3.305 0.580 3.595 0.625 ;
        RECT 4.225 0.580 4.515 0.625 ;
        RECT 1.465 0.440 4.515 0.580 ;
        RECT 1.465 0.395 1.755 0.440 ;
        RECT 2.385 0.395 2.675 0.440 ;
        RECT 3.305 0.395 3.595 0.440 ;
        RECT 4.225 0.395 4.515 0.440 ;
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
        RECT 1.525 0.425 1.695 0.595 ;
        RECT 2.445 0.425 2.615 0.595 ;
        RECT 3.365 0.425 3.535 0.595 ;
        RECT 4.285 0.425 4.455 0.595 ;
        RECT 1.985 0.765 2.155 0.935 ;
        RECT 2.905 0.765 3.075 0.935 ;
        RECT 5.435 1.105 5.605 1.275 ;
        RECT 0.145 1.785 0.315 1.955 ;
        RECT 2.675 1.785 2.845 1.955 ;
        RECT 3.595 2.125 3.765 2.295 ;
        RECT 4.975 2.125 5.145 2.295 ;
        RECT 1.295 2.465 1.465 2.635 ;
        RECT 1.985 2.465 2.155 2.635 ;
        RECT 2.905 2.465 3.075 2.635 ;
        RECT 4.055 2.465 4.225 2.635 ;
        RECT 5.435 2.805 5.605 2.975 ;
        RECT 0.145 3.145 0.315 3.315 ;
        RECT 1.525 4.505 1.695 4.675 ;
        RECT 2.445 4.505 2.615 4.675 ;
        RECT 3.365 4.505 3.535 4.675 ;
        RECT 4.285 4.505 4.455 4.675 ;
        RECT 0.375 4.845 0.545 5.015 ;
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
  END
END evf16__ebufn_8

MACRO evf16__einvp_8
  CLASS CORE ;
  FOREIGN evf16__einvp_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE evf16site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.974000 ;
    PORT
      LAYER li1 ;
        RECT 2.135 2.465 3.075 2.635 ;
        RECT 2.905 1.955 3.075 2.465 ;
        RECT 2.905 1.785 3.845 1.955 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.092000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.955 4.915 2.295 ;
        RECT 1.215 1.785 2.005 1.955 ;
        RECT 4.665 1.785 4.995 1.955 ;
      LAYER met1 ;
        RECT 0.620 4.520 4.900 4.660 ;
        RECT 0.620 1.940 0.760 4.520 ;
        RECT 4.760 2.325 4.900 4.520 ;
        RECT 4.685 2.095 4.975 2.325 ;
        RECT 1.235 1.940 1.525 1.985 ;
        RECT 0.620 1.800 1.525 1.940 ;
        RECT 1.235 1.755 1.525 1.800 ;
    END
  END TE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.450 ;
        RECT 1.525 0.085 1.695 1.450 ;
        RECT 4.515 0.085 4.685 1.505 ;
        RECT 0.000 -0.085 5.520 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.205 0.620 5.315 1.720 ;
        RECT 0.205 0.170 4.605 0.620 ;
        RECT 2.675 -0.085 2.845 0.170 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.400 5.710 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 5.520 5.525 ;
        RECT 0.835 3.035 1.005 5.355 ;
        RECT 3.825 2.885 3.995 5.355 ;
        RECT 4.975 2.885 5.145 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 5.520 5.680 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.039800 ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.885 2.155 4.915 ;
        RECT 2.905 2.885 3.075 4.915 ;
        RECT 2.445 0.440 2.615 1.955 ;
        RECT 3.365 0.440 3.535 1.450 ;
      LAYER met1 ;
        RECT 1.925 3.980 2.215 4.025 ;
        RECT 2.845 3.980 3.135 4.025 ;
        RECT 1.080 3.840 3.135 3.980 ;
        RECT 1.080 2.620 1.220 3.840 ;
        RECT 1.925 3.795 2.215 3.840 ;
        RECT 2.845 3.795 3.135 3.840 ;
        RECT 1.080 2.480 2.600 2.620 ;
        RECT 2.460 1.985 2.600 2.480 ;
        RECT 2.385 1.940 2.675 1.985 ;
        RECT 2.385 1.800 3.520 1.940 ;
        RECT 2.385 1.755 2.675 1.800 ;
        RECT 3.380 1.305 3.520 1.800 ;
        RECT 3.305 1.075 3.595 1.305 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.145 4.045 0.315 4.675 ;
        RECT 0.145 3.825 0.545 4.045 ;
        RECT 0.375 2.635 0.545 3.825 ;
        RECT 1.525 2.885 1.695 4.915 ;
        RECT 2.445 2.885 2.615 4.915 ;
        RECT 3.365 2.885 3.535 4.915 ;
        RECT 4.515 3.315 4.685 4.915 ;
        RECT 4.285 3.145 4.685 3.315 ;
        RECT 4.515 2.885 4.685 3.145 ;
        RECT 0.375 2.465 1.545 2.635 ;
        RECT 3.515 2.465 4.305 2.635 ;
        RECT 0.835 0.935 1.005 1.450 ;
        RECT 0.835 0.765 1.235 0.935 ;
        RECT 0.835 0.440 1.005 0.765 ;
        RECT 1.985 0.440 2.155 1.450 ;
        RECT 2.905 0.440 3.075 1.450 ;
        RECT 3.825 0.440 3.995 1.450 ;
        RECT 4.975 0.835 5.145 1.505 ;
      LAYER met1 ;
        RECT 0.160 4.860 5.360 5.000 ;
        RECT 0.160 4.705 0.300 4.860 ;
        RECT 0.085 4.475 0.375 4.705 ;
        RECT 1.465 3.300 1.755 3.345 ;
        RECT 2.385 3.300 2.675 3.345 ;
        RECT 3.305 3.300 3.595 3.345 ;
        RECT 4.225 3.300 4.515 3.345 ;
        RECT 1.465 3.160 4.515 3.300 ;
        RECT 1.465 3.115 1.755 3.160 ;
        RECT 2.385 3.115 2.675 3.160 ;
        RECT 3.305 3.115 3.595 3.160 ;
        RECT 4.225 3.115 4.515 3.160 ;
        RECT 3.995 2.435 4.285 2.665 ;
        RECT 4.070 1.600 4.210 2.435 ;
        RECT 4.070 1.460 4.440 1.600 ;
        RECT 4.300 1.260 4.440 1.460 ;
        RECT 5.220 1.305 5.360 4.860 ;
        RECT 4.915 1.260 5.360 1.305 ;
        RECT 4.300 1.120 5.360 1.260 ;
        RECT 4.915 1.075 5.205 1.120 ;
        RECT 1.005 0.920 1.295 0.965 ;
        RECT 1.925 0.920 2.215 0.965 ;
        RECT 2.845 0.920 3.135 0.965 ;
        RECT 1.005 0.780 3.135 0.920 ;
        RECT 1.005 0.735 1.295 0.780 ;
        RECT 1.925 0.735 2.215 0.780 ;
        RECT 2.845 0.735 3.135 0.780 ;
        RECT 3.765 0.735 4.055 0.965 ;
        RECT 2.920 0.580 3.060 0.735 ;
        RECT 3.840 0.580 3.980 0.735 ;
        RECT 2.920 0.440 3.980 0.580 ;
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
        RECT 1.065 0.765 1.235 0.935 ;
        RECT 1.985 0.765 2.155 0.935 ;
        RECT 2.905 0.765 3.075 0.935 ;
        RECT 3.825 0.765 3.995 0.935 ;
        RECT 3.365 1.105 3.535 1.275 ;
        RECT 4.975 1.105 5.145 1.275 ;
        RECT 1.295 1.785 1.465 1.955 ;
        RECT 2.445 1.785 2.615 1.955 ;
        RECT 4.745 2.125 4.915 2.295 ;
        RECT 4.055 2.465 4.225 2.635 ;
        RECT 1.525 3.145 1.695 3.315 ;
        RECT 2.445 3.145 2.615 3.315 ;
        RECT 3.365 3.145 3.535 3.315 ;
        RECT 4.285 3.145 4.455 3.315 ;
        RECT 1.985 3.825 2.155 3.995 ;
        RECT 2.905 3.825 3.075 3.995 ;
        RECT 0.145 4.505 0.315 4.675 ;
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
  END
END evf16__einvp_8

MACRO evf16__fill_1
  CLASS CORE ;
  FOREIGN evf16__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE evf16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.400 0.650 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 0.460 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 0.460 5.680 ;
    END
  END VPWR
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 5.355 0.315 5.525 ;
  END
END evf16__fill_1

MACRO evf16__inv_4
  CLASS CORE ;
  FOREIGN evf16__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE evf16site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.987000 ;
    PORT
      LAYER li1 ;
        RECT 1.295 2.125 1.695 2.295 ;
        RECT 1.295 1.955 1.465 2.125 ;
        RECT 0.525 1.785 1.465 1.955 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.450 ;
        RECT 1.295 0.085 1.465 1.450 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.205 0.170 1.635 1.720 ;
        RECT 0.835 -0.085 1.005 0.170 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.400 2.030 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 1.840 5.525 ;
        RECT 0.375 2.885 0.545 5.355 ;
        RECT 1.295 2.885 1.465 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 1.840 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.019900 ;
    PORT
      LAYER li1 ;
        RECT 0.835 2.635 1.005 4.915 ;
        RECT 0.605 2.465 1.005 2.635 ;
        RECT 0.835 0.440 1.005 1.450 ;
      LAYER met1 ;
        RECT 0.775 2.435 1.065 2.665 ;
        RECT 0.850 1.305 0.990 2.435 ;
        RECT 0.775 1.075 1.065 1.305 ;
    END
  END Y
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 0.835 1.105 1.005 1.275 ;
        RECT 0.835 2.465 1.005 2.635 ;
        RECT 0.145 5.355 0.315 5.525 ;
        RECT 0.605 5.355 0.775 5.525 ;
        RECT 1.065 5.355 1.235 5.525 ;
        RECT 1.525 5.355 1.695 5.525 ;
  END
END evf16__inv_4

MACRO evf16__mux2i_4
  CLASS CORE ;
  FOREIGN evf16__mux2i_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE evf16site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.987000 ;
    PORT
      LAYER li1 ;
        RECT 2.825 2.465 3.615 2.635 ;
        RECT 1.445 1.785 1.775 1.955 ;
      LAYER met1 ;
        RECT 2.845 2.435 3.135 2.665 ;
        RECT 1.465 1.940 1.755 1.985 ;
        RECT 2.920 1.940 3.060 2.435 ;
        RECT 1.465 1.800 3.060 1.940 ;
        RECT 1.465 1.755 1.755 1.800 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.987000 ;
    PORT
      LAYER li1 ;
        RECT 0.985 2.465 1.315 2.635 ;
        RECT 3.285 1.785 3.615 1.955 ;
      LAYER met1 ;
        RECT 1.005 2.435 1.295 2.665 ;
        RECT 1.080 1.260 1.220 2.435 ;
        RECT 3.305 1.755 3.595 1.985 ;
        RECT 3.380 1.260 3.520 1.755 ;
        RECT 1.080 1.120 3.520 1.260 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.480500 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.955 2.615 2.295 ;
        RECT 4.055 2.125 4.535 2.295 ;
        RECT 2.365 1.785 2.695 1.955 ;
        RECT 4.205 1.785 4.535 2.125 ;
      LAYER met1 ;
        RECT 2.460 3.160 4.210 3.300 ;
        RECT 2.460 2.325 2.600 3.160 ;
        RECT 4.070 2.325 4.210 3.160 ;
        RECT 2.385 2.095 2.675 2.325 ;
        RECT 3.995 2.095 4.285 2.325 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.450 ;
        RECT 2.215 0.085 2.385 1.450 ;
        RECT 4.055 0.085 4.225 1.450 ;
        RECT 0.000 -0.085 5.060 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.205 0.170 4.855 1.720 ;
        RECT 2.445 -0.085 2.615 0.170 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.400 5.250 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 5.060 5.525 ;
        RECT 0.375 2.885 0.545 5.355 ;
        RECT 2.215 2.885 2.385 5.355 ;
        RECT 4.055 2.885 4.225 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 5.060 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.039800 ;
    PORT
      LAYER li1 ;
        RECT 1.295 2.885 1.465 4.915 ;
        RECT 3.135 2.885 3.305 4.915 ;
        RECT 0.145 2.465 0.545 2.635 ;
        RECT 1.295 0.425 1.465 1.450 ;
        RECT 3.135 0.425 3.305 1.450 ;
      LAYER met1 ;
        RECT 3.075 4.660 3.365 4.705 ;
        RECT 1.540 4.520 3.365 4.660 ;
        RECT 1.540 4.025 1.680 4.520 ;
        RECT 3.075 4.475 3.365 4.520 ;
        RECT 1.235 3.980 1.680 4.025 ;
        RECT 0.160 3.840 1.680 3.980 ;
        RECT 0.160 2.665 0.300 3.840 ;
        RECT 1.235 3.795 1.525 3.840 ;
        RECT 0.085 2.435 0.375 2.665 ;
        RECT 0.160 0.580 0.300 2.435 ;
        RECT 1.235 0.580 1.525 0.625 ;
        RECT 3.075 0.580 3.365 0.625 ;
        RECT 0.160 0.440 3.365 0.580 ;
        RECT 1.235 0.395 1.525 0.440 ;
        RECT 3.075 0.395 3.365 0.440 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.835 2.885 1.005 5.015 ;
        RECT 1.755 2.885 1.925 5.015 ;
        RECT 2.675 2.885 2.845 5.015 ;
        RECT 3.595 2.885 3.765 5.015 ;
        RECT 4.515 2.975 4.685 4.915 ;
        RECT 4.515 2.805 4.915 2.975 ;
        RECT 1.905 2.465 2.235 2.635 ;
        RECT 0.525 1.785 0.855 1.955 ;
        RECT 0.835 0.440 1.005 1.450 ;
        RECT 1.755 0.440 1.925 1.450 ;
        RECT 2.675 0.440 2.845 1.450 ;
        RECT 3.595 0.440 3.765 1.450 ;
        RECT 4.515 1.275 4.685 1.450 ;
        RECT 4.515 1.105 4.915 1.275 ;
        RECT 4.515 0.440 4.685 1.105 ;
      LAYER met1 ;
        RECT 0.775 5.000 1.065 5.045 ;
        RECT 1.695 5.000 1.985 5.045 ;
        RECT 0.775 4.860 1.985 5.000 ;
        RECT 0.775 4.815 1.065 4.860 ;
        RECT 1.695 4.815 1.985 4.860 ;
        RECT 2.615 5.000 2.905 5.045 ;
        RECT 3.535 5.000 3.825 5.045 ;
        RECT 2.615 4.860 3.825 5.000 ;
        RECT 2.615 4.815 2.905 4.860 ;
        RECT 3.535 4.815 3.825 4.860 ;
        RECT 4.455 3.980 4.745 4.025 ;
        RECT 2.000 3.840 4.745 3.980 ;
        RECT 2.000 3.300 2.140 3.840 ;
        RECT 4.455 3.795 4.745 3.840 ;
        RECT 0.620 3.160 2.140 3.300 ;
        RECT 0.620 1.985 0.760 3.160 ;
        RECT 2.000 2.665 2.140 3.160 ;
        RECT 4.685 2.775 4.975 3.005 ;
        RECT 1.925 2.435 2.215 2.665 ;
        RECT 0.545 1.755 0.835 1.985 ;
        RECT 4.760 1.305 4.900 2.775 ;
        RECT 4.685 1.075 4.975 1.305 ;
        RECT 0.775 0.920 1.065 0.965 ;
        RECT 1.695 0.920 1.985 0.965 ;
        RECT 0.775 0.780 1.985 0.920 ;
        RECT 0.775 0.735 1.065 0.780 ;
        RECT 1.695 0.735 1.985 0.780 ;
        RECT 2.615 0.920 2.905 0.965 ;
        RECT 3.535 0.920 3.825 0.965 ;
        RECT 2.615 0.780 3.825 0.920 ;
        RECT 2.615 0.735 2.905 0.780 ;
        RECT 3.535 0.735 3.825 0.780 ;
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
        RECT 1.295 0.425 1.465 0.595 ;
        RECT 3.135 0.425 3.305 0.595 ;
        RECT 0.835 0.765 1.005 0.935 ;
        RECT 1.755 0.765 1.925 0.935 ;
        RECT 2.675 0.765 2.845 0.935 ;
        RECT 3.595 0.765 3.765 0.935 ;
        RECT 4.745 1.105 4.915 1.275 ;
        RECT 0.605 1.785 0.775 1.955 ;
        RECT 1.525 1.785 1.695 1.955 ;
        RECT 3.365 1.785 3.535 1.955 ;
        RECT 2.445 2.125 2.615 2.295 ;
        RECT 4.055 2.125 4.225 2.295 ;
        RECT 0.145 2.465 0.315 2.635 ;
        RECT 1.065 2.465 1.235 2.635 ;
        RECT 1.985 2.465 2.155 2.635 ;
        RECT 2.905 2.465 3.075 2.635 ;
        RECT 4.745 2.805 4.915 2.975 ;
        RECT 1.295 3.825 1.465 3.995 ;
        RECT 4.515 3.825 4.685 3.995 ;
        RECT 3.135 4.505 3.305 4.675 ;
        RECT 0.835 4.845 1.005 5.015 ;
        RECT 1.755 4.845 1.925 5.015 ;
        RECT 2.675 4.845 2.845 5.015 ;
        RECT 3.595 4.845 3.765 5.015 ;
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
  END
END evf16__mux2i_4

MACRO evf16__tap_2
  CLASS CORE ;
  FOREIGN evf16__tap_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 5.440 ;
  SYMMETRY X Y ;
  SITE evf16site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.125 0.185 0.795 1.720 ;
      LAYER li1 ;
        RECT 0.145 0.085 0.775 1.455 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.400 1.110 5.630 ;
      LAYER li1 ;
        RECT 0.000 5.355 0.920 5.525 ;
        RECT 0.145 2.995 0.775 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 0.920 5.680 ;
    END
  END VPWR
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.145 5.355 0.315 5.525 ;
        RECT 0.605 5.355 0.775 5.525 ;
  END
END evf16__tap_2

END LIBRARY
