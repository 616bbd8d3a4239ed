# evf16 cell library, written by evf lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO evf16__ebufn_8
  CLASS CORE ;
  FOREIGN evf16__ebufn_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 5.440 ;
  SYMMETRY X Y ;
  SITE evf16site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.477000 ;
    PORT
      LAYER li1 ;
        RECT 8.885 1.705 9.055 2.035 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.518000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 2.385 1.695 2.715 ;
        RECT 6.125 2.635 6.295 2.715 ;
        RECT 7.045 2.635 7.215 2.715 ;
        RECT 7.965 2.635 8.135 2.715 ;
        RECT 6.125 2.465 8.135 2.635 ;
        RECT 6.125 2.385 6.295 2.465 ;
        RECT 7.045 2.385 7.215 2.465 ;
        RECT 7.965 2.385 8.135 2.465 ;
        RECT 0.605 1.705 0.775 2.035 ;
      LAYER met1 ;
        RECT 1.465 2.620 1.755 2.665 ;
        RECT 6.065 2.620 6.355 2.665 ;
        RECT 1.465 2.480 6.355 2.620 ;
        RECT 1.465 2.435 1.755 2.480 ;
        RECT 6.065 2.435 6.355 2.480 ;
        RECT 0.545 1.940 0.835 1.985 ;
        RECT 1.540 1.940 1.680 2.435 ;
        RECT 0.545 1.800 1.680 1.940 ;
        RECT 0.545 1.755 0.835 1.800 ;
    END
  END TE_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.085 1.235 1.450 ;
        RECT 6.585 0.085 6.755 1.450 ;
        RECT 8.425 0.085 8.595 1.450 ;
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
        RECT 0.020 0.620 9.640 1.720 ;
        RECT 0.895 0.200 9.640 0.620 ;
        RECT 0.895 0.170 8.765 0.200 ;
        RECT 4.745 -0.085 4.915 0.170 ;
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
        RECT 1.065 2.885 1.235 5.355 ;
        RECT 6.585 2.885 6.755 5.355 ;
        RECT 8.425 2.885 8.595 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 9.660 5.680 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.066600 ;
    PORT
      LAYER li1 ;
        RECT 2.905 3.315 3.075 4.915 ;
        RECT 2.905 3.145 3.535 3.315 ;
        RECT 2.905 2.885 3.075 3.145 ;
        RECT 3.365 2.805 3.535 3.145 ;
        RECT 4.745 2.805 4.915 4.915 ;
        RECT 2.905 0.935 3.075 1.450 ;
        RECT 4.745 0.935 4.915 1.450 ;
        RECT 2.905 0.765 3.535 0.935 ;
        RECT 4.285 0.765 4.915 0.935 ;
        RECT 2.905 0.440 3.075 0.765 ;
        RECT 4.745 0.440 4.915 0.765 ;
      LAYER met1 ;
        RECT 3.305 2.960 3.595 3.005 ;
        RECT 4.685 2.960 4.975 3.005 ;
        RECT 3.305 2.820 6.740 2.960 ;
        RECT 3.305 2.775 3.595 2.820 ;
        RECT 4.685 2.775 4.975 2.820 ;
        RECT 6.600 2.280 6.740 2.820 ;
        RECT 4.300 2.140 6.740 2.280 ;
        RECT 4.300 0.965 4.440 2.140 ;
        RECT 3.305 0.920 3.595 0.965 ;
        RECT 4.225 0.920 4.515 0.965 ;
        RECT 3.305 0.780 4.515 0.920 ;
        RECT 3.305 0.735 3.595 0.780 ;
        RECT 4.225 0.735 4.515 0.780 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.190 2.635 0.360 4.045 ;
        RECT 1.985 3.995 2.155 4.915 ;
        RECT 3.825 3.995 3.995 4.915 ;
        RECT 5.665 3.995 5.835 4.915 ;
        RECT 7.505 3.995 7.675 4.915 ;
        RECT 1.985 3.825 2.615 3.995 ;
        RECT 3.365 3.825 3.995 3.995 ;
        RECT 5.205 3.825 5.835 3.995 ;
        RECT 7.045 3.825 7.675 3.995 ;
        RECT 1.985 2.885 2.155 3.825 ;
        RECT 3.825 2.885 3.995 3.825 ;
        RECT 5.665 2.885 5.835 3.825 ;
        RECT 7.505 2.885 7.675 3.825 ;
        RECT 0.190 2.465 1.235 2.635 ;
        RECT 0.190 0.835 0.360 2.465 ;
        RECT 1.065 1.955 1.235 2.465 ;
        RECT 1.985 2.465 3.075 2.635 ;
        RECT 1.525 1.955 1.695 2.035 ;
        RECT 1.985 1.955 2.155 2.465 ;
        RECT 2.905 2.295 3.075 2.465 ;
        RECT 2.905 2.125 5.375 2.295 ;
        RECT 1.065 1.785 2.155 1.955 ;
        RECT 2.445 1.955 2.615 2.035 ;
        RECT 5.205 1.955 5.375 2.125 ;
        RECT 6.125 1.955 6.295 2.035 ;
        RECT 7.045 1.955 7.215 2.035 ;
        RECT 7.965 1.955 8.135 2.035 ;
        RECT 2.445 1.785 4.915 1.955 ;
        RECT 5.205 1.785 8.135 1.955 ;
        RECT 1.525 1.705 1.695 1.785 ;
        RECT 2.445 1.705 2.615 1.785 ;
        RECT 6.125 1.705 6.295 1.785 ;
        RECT 7.045 1.705 7.215 1.785 ;
        RECT 7.965 1.705 8.135 1.785 ;
        RECT 1.985 0.440 2.155 1.450 ;
        RECT 3.825 0.425 3.995 1.450 ;
        RECT 5.665 0.595 5.835 1.450 ;
        RECT 7.505 0.595 7.675 1.450 ;
        RECT 5.205 0.425 5.835 0.595 ;
        RECT 7.045 0.425 7.675 0.595 ;
        RECT 9.300 0.455 9.470 4.705 ;
      LAYER met1 ;
        RECT 2.385 3.980 2.675 4.025 ;
        RECT 3.305 3.980 3.595 4.025 ;
        RECT 5.145 3.980 5.435 4.025 ;
        RECT 6.985 3.980 7.275 4.025 ;
        RECT 2.385 3.840 7.275 3.980 ;
        RECT 2.385 3.795 2.675 3.840 ;
        RECT 3.305 3.795 3.595 3.840 ;
        RECT 5.145 3.795 5.435 3.840 ;
        RECT 6.985 3.795 7.275 3.840 ;
        RECT 4.685 1.940 4.975 1.985 ;
        RECT 9.240 1.940 9.530 1.985 ;
        RECT 4.685 1.800 9.530 1.940 ;
        RECT 4.685 1.755 4.975 1.800 ;
        RECT 9.240 1.755 9.530 1.800 ;
        RECT 1.925 1.260 2.215 1.305 ;
        RECT 3.765 1.260 4.055 1.305 ;
        RECT 1.925 1.120 4.055 1.260 ;
        RECT 1.925 1.075 2.215 1.120 ;
        RECT 3.765 1.075 4.055 1.120 ;
        RECT 3.765 0.580 4.055 0.625 ;
        RECT 5.145 0.580 5.435 0.625 ;
        RECT 6.985 0.580 7.275 0.625 ;
        RECT 3.765 0.440 7.275 0.580 ;
        RECT 3.765 0.395 4.055 0.440 ;
        RECT 5.145 0.395 5.435 0.440 ;
        RECT 6.985 0.395 7.275 0.440 ;
  END
END evf16__ebufn_8

MACRO evf16__einvp_8
  CLASS CORE ;
  FOREIGN evf16__einvp_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 5.440 ;
  SYMMETRY X Y ;
  SITE evf16site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.974000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.705 2.615 2.035 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.092000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.955 0.775 2.035 ;
        RECT 1.525 1.955 1.695 2.035 ;
        RECT 0.605 1.785 1.695 1.955 ;
        RECT 0.605 1.705 0.775 1.785 ;
        RECT 1.525 1.705 1.695 1.785 ;
        RECT 6.125 1.955 6.295 2.035 ;
        RECT 7.045 1.955 7.215 2.035 ;
        RECT 7.965 1.955 8.135 2.035 ;
        RECT 6.125 1.785 8.135 1.955 ;
        RECT 6.125 1.705 6.295 1.785 ;
        RECT 7.045 1.705 7.215 1.785 ;
        RECT 7.965 1.705 8.135 1.785 ;
      LAYER met1 ;
        RECT 1.465 1.940 1.755 1.985 ;
        RECT 6.065 1.940 6.355 1.985 ;
        RECT 1.465 1.800 6.355 1.940 ;
        RECT 1.465 1.755 1.755 1.800 ;
        RECT 6.065 1.755 6.355 1.800 ;
    END
  END TE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.085 1.235 1.450 ;
        RECT 6.585 0.085 6.755 1.450 ;
        RECT 8.380 0.085 8.550 1.450 ;
        RECT 0.000 -0.085 8.740 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.020 0.620 8.720 1.720 ;
        RECT 0.895 0.170 8.720 0.620 ;
        RECT 4.285 -0.085 4.455 0.170 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.400 8.930 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 8.740 5.525 ;
        RECT 1.065 2.885 1.235 5.355 ;
        RECT 6.585 2.885 6.755 5.355 ;
        RECT 8.380 2.885 8.550 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 8.740 5.680 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.066600 ;
    PORT
      LAYER li1 ;
        RECT 2.905 2.885 3.075 4.915 ;
        RECT 4.745 3.315 4.915 4.915 ;
        RECT 4.285 3.145 4.915 3.315 ;
        RECT 4.745 2.885 4.915 3.145 ;
        RECT 2.905 0.935 3.075 2.295 ;
        RECT 4.745 0.935 4.915 1.450 ;
        RECT 2.905 0.765 3.535 0.935 ;
        RECT 4.285 0.765 4.915 0.935 ;
        RECT 2.905 0.440 3.075 0.765 ;
        RECT 4.745 0.440 4.915 0.765 ;
      LAYER met1 ;
        RECT 2.845 3.300 3.135 3.345 ;
        RECT 4.225 3.300 4.515 3.345 ;
        RECT 2.845 3.160 4.515 3.300 ;
        RECT 2.845 3.115 3.135 3.160 ;
        RECT 4.225 3.115 4.515 3.160 ;
        RECT 2.920 2.325 3.060 3.115 ;
        RECT 2.845 2.095 3.135 2.325 ;
        RECT 3.305 0.920 3.595 0.965 ;
        RECT 4.225 0.920 4.515 0.965 ;
        RECT 3.305 0.780 4.515 0.920 ;
        RECT 3.305 0.735 3.595 0.780 ;
        RECT 4.225 0.735 4.515 0.780 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.190 2.635 0.360 4.045 ;
        RECT 1.985 3.655 2.155 4.915 ;
        RECT 3.825 3.655 3.995 4.915 ;
        RECT 5.665 3.655 5.835 4.915 ;
        RECT 7.505 3.655 7.675 4.915 ;
        RECT 1.985 3.485 2.615 3.655 ;
        RECT 3.365 3.485 3.995 3.655 ;
        RECT 5.205 3.485 5.835 3.655 ;
        RECT 7.045 3.485 7.675 3.655 ;
        RECT 1.985 2.885 2.155 3.485 ;
        RECT 3.825 2.885 3.995 3.485 ;
        RECT 5.665 2.885 5.835 3.485 ;
        RECT 7.505 2.885 7.675 3.485 ;
        RECT 1.525 2.635 1.695 2.715 ;
        RECT 6.125 2.635 6.295 2.715 ;
        RECT 7.045 2.635 7.215 2.715 ;
        RECT 7.965 2.635 8.135 2.715 ;
        RECT 0.190 2.465 3.535 2.635 ;
        RECT 0.190 0.835 0.360 2.465 ;
        RECT 1.525 2.385 1.695 2.465 ;
        RECT 3.365 2.295 3.535 2.465 ;
        RECT 5.665 2.465 8.135 2.635 ;
        RECT 5.665 2.295 5.835 2.465 ;
        RECT 6.125 2.385 6.295 2.465 ;
        RECT 7.045 2.385 7.215 2.465 ;
        RECT 7.965 2.385 8.135 2.465 ;
        RECT 3.365 2.125 5.835 2.295 ;
        RECT 1.985 0.440 2.155 1.450 ;
        RECT 3.825 0.440 3.995 1.450 ;
        RECT 5.665 1.275 5.835 1.450 ;
        RECT 5.205 1.105 5.835 1.275 ;
        RECT 5.665 0.440 5.835 1.105 ;
        RECT 7.505 0.440 7.675 1.450 ;
      LAYER met1 ;
        RECT 2.385 3.640 2.675 3.685 ;
        RECT 3.305 3.640 3.595 3.685 ;
        RECT 5.145 3.640 5.435 3.685 ;
        RECT 6.985 3.640 7.275 3.685 ;
        RECT 2.385 3.500 7.275 3.640 ;
        RECT 2.385 3.455 2.675 3.500 ;
        RECT 3.305 3.455 3.595 3.500 ;
        RECT 5.145 3.455 5.435 3.500 ;
        RECT 6.985 3.455 7.275 3.500 ;
        RECT 1.925 1.260 2.215 1.305 ;
        RECT 3.765 1.260 4.055 1.305 ;
        RECT 5.145 1.260 5.435 1.305 ;
        RECT 7.445 1.260 7.735 1.305 ;
        RECT 1.925 1.120 7.735 1.260 ;
        RECT 1.925 1.075 2.215 1.120 ;
        RECT 3.765 1.075 4.055 1.120 ;
        RECT 5.145 1.075 5.435 1.120 ;
        RECT 7.445 1.075 7.735 1.120 ;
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
END evf16__fill_1

MACRO evf16__inv_4
  CLASS CORE ;
  FOREIGN evf16__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE evf16site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.987000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.705 0.775 2.035 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.190 0.085 0.360 1.450 ;
        RECT 1.940 0.085 2.110 1.450 ;
        RECT 0.000 -0.085 2.300 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.020 0.170 2.280 1.720 ;
        RECT 1.065 -0.085 1.235 0.170 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.400 2.490 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 2.300 5.525 ;
        RECT 0.190 2.885 0.360 5.355 ;
        RECT 1.940 2.885 2.110 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 2.300 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.533300 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.440 1.235 4.915 ;
    END
  END Y
END evf16__inv_4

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
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.125 0.185 0.795 1.720 ;
      LAYER li1 ;
        RECT 0.145 0.445 0.775 1.455 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.400 1.110 5.630 ;
      LAYER li1 ;
        RECT 0.145 2.995 0.775 5.025 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 0.920 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 0.920 5.680 ;
    END
  END VPWR
END evf16__tap_2

END LIBRARY
