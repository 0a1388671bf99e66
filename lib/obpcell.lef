VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
SITE obpcell_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END obpcell_site

MACRO obpcell__inv_1
  CLASS CORE ;
  FOREIGN obpcell__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.340 1.740 1.040 1.930 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.503250 ;
    PORT
      LAYER li1 ;
        RECT 0.820 0.380 1.010 1.080 ;
    END
  END Y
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
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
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
  OBS
    LAYER li1 ;
      RECT 0.370 0.380 0.560 1.080 ;
      RECT 0.370 2.640 0.560 3.690 ;
      RECT 0.820 2.640 1.010 3.690 ;
    LAYER met1 ;
      RECT 0.340 0.240 0.590 1.070 ;
      RECT 0.790 0.390 1.040 3.690 ;
      RECT 0.340 2.640 0.590 3.840 ;
  END
END obpcell__inv_1

MACRO obpcell__inv_2
  CLASS CORE ;
  FOREIGN obpcell__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.570 1.740 1.270 1.930 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.825 0.380 1.015 1.080 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.840 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.375 0.380 0.565 1.080 ;
      RECT 1.275 0.380 1.465 1.080 ;
      RECT 0.375 2.640 0.565 3.690 ;
      RECT 0.825 2.640 1.015 3.690 ;
      RECT 1.275 2.640 1.465 3.690 ;
    LAYER met1 ;
      RECT 0.345 0.240 0.595 1.070 ;
      RECT 1.245 0.240 1.495 1.070 ;
      RECT 0.795 0.390 1.045 3.690 ;
      RECT 0.345 2.640 0.595 3.840 ;
      RECT 1.245 2.640 1.495 3.840 ;
  END
END obpcell__inv_2

MACRO obpcell__buf_2
  CLASS CORE ;
  FOREIGN obpcell__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 0.285 1.770 0.985 1.960 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 1.805 0.380 1.995 1.080 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.760 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.315 0.380 0.505 0.730 ;
      RECT 0.765 0.380 0.955 0.730 ;
      RECT 1.355 0.380 1.545 1.080 ;
      RECT 2.255 0.380 2.445 1.080 ;
      RECT 1.365 1.740 2.250 1.930 ;
      RECT 1.355 2.640 1.545 3.690 ;
      RECT 1.805 2.640 1.995 3.690 ;
      RECT 2.255 2.640 2.445 3.690 ;
      RECT 0.315 3.000 0.505 3.700 ;
      RECT 0.765 3.000 0.955 3.700 ;
    LAYER met1 ;
      RECT 0.285 0.240 0.535 0.725 ;
      RECT 1.325 0.240 1.575 1.070 ;
      RECT 2.225 0.240 2.475 1.070 ;
      RECT 0.735 0.390 0.985 3.690 ;
      RECT 1.775 0.390 2.025 3.690 ;
      RECT 0.985 1.710 1.605 1.960 ;
      RECT 1.325 2.640 1.575 3.840 ;
      RECT 2.225 2.640 2.475 3.840 ;
      RECT 0.285 3.010 0.535 3.840 ;
  END
END obpcell__buf_2

MACRO obpcell__buf_4
  CLASS CORE ;
  FOREIGN obpcell__buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.285 1.740 0.985 1.930 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.660000 ;
    PORT
      LAYER li1 ;
        RECT 1.805 0.390 1.995 1.440 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.760 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.315 0.380 0.505 1.080 ;
      RECT 0.765 0.380 0.955 1.080 ;
      RECT 1.355 0.390 1.545 1.440 ;
      RECT 2.255 0.390 2.445 1.440 ;
      RECT 1.365 1.875 2.250 2.065 ;
      RECT 0.315 2.640 0.505 3.690 ;
      RECT 0.765 2.640 0.955 3.690 ;
      RECT 1.355 2.640 1.545 3.690 ;
      RECT 1.805 2.640 1.995 3.690 ;
      RECT 2.255 2.640 2.445 3.690 ;
    LAYER met1 ;
      RECT 0.285 0.240 0.535 1.070 ;
      RECT 1.325 0.240 1.575 1.440 ;
      RECT 2.225 0.240 2.475 1.440 ;
      RECT 0.735 0.390 0.985 3.690 ;
      RECT 1.775 0.390 2.025 3.690 ;
      RECT 0.985 1.845 1.605 2.095 ;
      RECT 0.285 2.640 0.535 3.840 ;
      RECT 1.325 2.640 1.575 3.840 ;
      RECT 2.225 2.640 2.475 3.840 ;
  END
END obpcell__buf_4

MACRO obpcell__tiehi_1
  CLASS CORE TIEHIGH ;
  FOREIGN obpcell__tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.128100 ;
    PORT
      LAYER li1 ;
        RECT 0.820 3.350 1.010 3.700 ;
    END
  END HI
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
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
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
  OBS
    LAYER li1 ;
      RECT 0.370 0.380 0.560 0.730 ;
      RECT 0.820 0.380 1.010 1.915 ;
      RECT 0.340 1.915 1.040 2.105 ;
      RECT 0.370 3.350 0.560 3.700 ;
    LAYER met1 ;
      RECT 0.340 0.240 0.590 0.725 ;
      RECT 0.790 0.390 1.040 0.725 ;
      RECT 0.340 3.355 0.590 3.840 ;
      RECT 0.790 3.355 1.040 3.690 ;
  END
END obpcell__tiehi_1

MACRO obpcell__tielo_1
  CLASS CORE TIELOW ;
  FOREIGN obpcell__tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.128100 ;
    PORT
      LAYER li1 ;
        RECT 0.820 0.380 1.010 0.730 ;
    END
  END LO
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
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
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
  OBS
    LAYER li1 ;
      RECT 0.370 0.380 0.560 0.730 ;
      RECT 0.340 1.915 1.040 2.105 ;
      RECT 0.820 2.105 1.010 3.700 ;
      RECT 0.370 3.350 0.560 3.700 ;
    LAYER met1 ;
      RECT 0.340 0.240 0.590 0.725 ;
      RECT 0.790 0.390 1.040 0.725 ;
      RECT 0.340 3.355 0.590 3.840 ;
      RECT 0.790 3.355 1.040 3.690 ;
  END
END obpcell__tielo_1

MACRO obpcell__tap_2
  CLASS CORE WELLTAP ;
  FOREIGN obpcell__tap_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.110 0.090 0.810 0.450 ;
      RECT 0.110 3.630 0.810 3.990 ;
    LAYER met1 ;
      RECT 0.120 0.240 0.800 0.310 ;
      RECT 0.120 3.770 0.800 3.840 ;
  END
END obpcell__tap_2

MACRO obpcell__fill_1
  CLASS CORE SPACER ;
  FOREIGN obpcell__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 0.460 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
  END
END obpcell__fill_1

MACRO obpcell__fill_2
  CLASS CORE SPACER ;
  FOREIGN obpcell__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 0.920 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  OBS
  END
END obpcell__fill_2

MACRO obpcell__decap_7
  CLASS CORE SPACER ;
  FOREIGN obpcell__decap_7 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 3.220 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.095 0.390 1.285 1.440 ;
      RECT 1.895 0.390 2.085 1.440 ;
      RECT 2.695 0.390 2.885 1.440 ;
      RECT 0.315 1.610 2.515 1.800 ;
    LAYER met1 ;
      RECT 1.065 0.240 1.315 1.440 ;
      RECT 1.865 0.240 2.115 1.440 ;
      RECT 2.665 0.240 2.915 1.440 ;
      RECT 0.275 1.560 0.525 3.840 ;
  END
END obpcell__decap_7

END LIBRARY
