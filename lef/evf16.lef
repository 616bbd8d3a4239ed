# evf16 cell library, written by evf lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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
