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
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.503250 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.225 1.245 3.855 ;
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
      RECT 0.605 0.225 0.795 0.925 ;
      RECT 0.605 2.805 0.795 3.855 ;
    LAYER mcon ;
      RECT 0.615 0.305 0.785 0.475 ;
      RECT 0.615 0.675 0.785 0.845 ;
      RECT 0.615 2.875 0.785 3.045 ;
      RECT 0.615 3.245 0.785 3.415 ;
      RECT 0.615 3.615 0.785 3.785 ;
    LAYER met1 ;
      RECT 0.575 0.240 0.825 0.915 ;
      RECT 0.575 2.805 0.825 3.840 ;
  END
END obpcell__inv_1

MACRO obpcell__inv_2
  CLASS CORE ;
  FOREIGN obpcell__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.225 1.245 3.855 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.300 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.225 0.795 0.925 ;
      RECT 1.505 0.225 1.695 0.925 ;
      RECT 0.605 2.805 0.795 3.855 ;
      RECT 1.505 2.805 1.695 3.855 ;
    LAYER mcon ;
      RECT 0.615 0.305 0.785 0.475 ;
      RECT 1.515 0.305 1.685 0.475 ;
      RECT 0.615 0.675 0.785 0.845 ;
      RECT 1.515 0.675 1.685 0.845 ;
      RECT 0.615 2.875 0.785 3.045 ;
      RECT 1.515 2.875 1.685 3.045 ;
      RECT 0.615 3.245 0.785 3.415 ;
      RECT 1.515 3.245 1.685 3.415 ;
      RECT 0.615 3.615 0.785 3.785 ;
      RECT 1.515 3.615 1.685 3.785 ;
    LAYER met1 ;
      RECT 0.575 0.240 0.825 0.915 ;
      RECT 1.475 0.240 1.725 0.915 ;
      RECT 0.575 2.805 0.825 3.840 ;
      RECT 1.475 2.805 1.725 3.840 ;
  END
END obpcell__inv_2

MACRO obpcell__buf_2
  CLASS CORE ;
  FOREIGN obpcell__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.975 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 2.435 0.225 2.625 3.855 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 3.680 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.985 0.225 2.175 0.925 ;
      RECT 2.885 0.225 3.075 0.925 ;
      RECT 0.605 0.285 0.795 0.635 ;
      RECT 1.055 0.285 1.245 3.855 ;
      RECT 1.245 1.515 2.165 2.215 ;
      RECT 1.985 2.805 2.175 3.855 ;
      RECT 2.885 2.805 3.075 3.855 ;
      RECT 0.605 3.155 0.795 3.855 ;
    LAYER mcon ;
      RECT 1.995 0.305 2.165 0.475 ;
      RECT 2.895 0.305 3.065 0.475 ;
      RECT 0.615 0.375 0.785 0.545 ;
      RECT 1.995 0.675 2.165 0.845 ;
      RECT 2.895 0.675 3.065 0.845 ;
      RECT 1.995 2.875 2.165 3.045 ;
      RECT 2.895 2.875 3.065 3.045 ;
      RECT 0.615 3.235 0.785 3.405 ;
      RECT 1.995 3.245 2.165 3.415 ;
      RECT 2.895 3.245 3.065 3.415 ;
      RECT 0.615 3.605 0.785 3.775 ;
      RECT 1.995 3.615 2.165 3.785 ;
      RECT 2.895 3.615 3.065 3.785 ;
    LAYER met1 ;
      RECT 0.575 0.240 0.825 0.630 ;
      RECT 1.955 0.240 2.205 0.915 ;
      RECT 2.855 0.240 3.105 0.915 ;
      RECT 1.955 2.805 2.205 3.840 ;
      RECT 2.855 2.805 3.105 3.840 ;
      RECT 0.575 3.165 0.825 3.840 ;
  END
END obpcell__buf_2

MACRO obpcell__buf_4
  CLASS CORE ;
  FOREIGN obpcell__buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.295 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.660000 ;
    PORT
      LAYER li1 ;
        RECT 2.435 0.225 2.625 3.755 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 3.680 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.225 0.795 0.925 ;
      RECT 1.055 0.225 1.245 3.855 ;
      RECT 1.985 0.225 2.175 1.275 ;
      RECT 2.885 0.225 3.075 1.275 ;
      RECT 1.245 1.610 2.165 2.310 ;
      RECT 1.985 2.705 2.175 3.755 ;
      RECT 2.885 2.705 3.075 3.755 ;
      RECT 0.605 2.805 0.795 3.855 ;
    LAYER mcon ;
      RECT 1.995 0.295 2.165 0.465 ;
      RECT 2.895 0.295 3.065 0.465 ;
      RECT 0.615 0.305 0.785 0.475 ;
      RECT 1.995 0.665 2.165 0.835 ;
      RECT 2.895 0.665 3.065 0.835 ;
      RECT 0.615 0.675 0.785 0.845 ;
      RECT 1.995 1.035 2.165 1.205 ;
      RECT 2.895 1.035 3.065 1.205 ;
      RECT 1.995 2.775 2.165 2.945 ;
      RECT 2.895 2.775 3.065 2.945 ;
      RECT 0.615 2.875 0.785 3.045 ;
      RECT 1.995 3.145 2.165 3.315 ;
      RECT 2.895 3.145 3.065 3.315 ;
      RECT 0.615 3.245 0.785 3.415 ;
      RECT 1.995 3.515 2.165 3.685 ;
      RECT 2.895 3.515 3.065 3.685 ;
      RECT 0.615 3.615 0.785 3.785 ;
    LAYER met1 ;
      RECT 0.575 0.240 0.825 0.915 ;
      RECT 1.955 0.240 2.205 1.275 ;
      RECT 2.855 0.240 3.105 1.275 ;
      RECT 1.955 2.705 2.205 3.840 ;
      RECT 2.855 2.705 3.105 3.840 ;
      RECT 0.575 2.805 0.825 3.840 ;
  END
END obpcell__buf_4

MACRO obpcell__nand2_1
  CLASS CORE ;
  FOREIGN obpcell__nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.515 1.105 1.705 2.295 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 0.225 0.785 0.925 ;
        RECT 0.785 0.755 1.235 0.925 ;
        RECT 1.065 0.925 1.235 2.805 ;
        RECT 1.055 2.805 1.245 3.855 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.300 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.515 0.225 1.705 0.925 ;
      RECT 0.595 2.805 0.785 3.855 ;
      RECT 1.515 2.805 1.705 3.855 ;
    LAYER mcon ;
      RECT 1.525 0.305 1.695 0.475 ;
      RECT 1.525 0.675 1.695 0.845 ;
      RECT 0.605 2.875 0.775 3.045 ;
      RECT 1.525 2.875 1.695 3.045 ;
      RECT 0.605 3.245 0.775 3.415 ;
      RECT 1.525 3.245 1.695 3.415 ;
      RECT 0.605 3.615 0.775 3.785 ;
      RECT 1.525 3.615 1.695 3.785 ;
    LAYER met1 ;
      RECT 1.485 0.240 1.735 0.915 ;
      RECT 0.565 2.805 0.815 3.840 ;
      RECT 1.485 2.805 1.735 3.840 ;
  END
END obpcell__nand2_1

MACRO obpcell__nor2_1
  CLASS CORE ;
  FOREIGN obpcell__nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.307500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.025 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.307500 ;
    PORT
      LAYER li1 ;
        RECT 1.515 1.105 1.705 2.025 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.635500 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.225 1.245 0.925 ;
        RECT 1.065 0.925 1.235 2.430 ;
        RECT 0.595 2.430 0.785 3.830 ;
        RECT 0.785 2.430 1.235 2.600 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.300 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.595 0.225 0.785 0.925 ;
      RECT 1.515 0.225 1.705 0.925 ;
      RECT 1.515 2.430 1.705 3.830 ;
    LAYER mcon ;
      RECT 0.605 0.305 0.775 0.475 ;
      RECT 1.525 0.305 1.695 0.475 ;
      RECT 0.605 0.675 0.775 0.845 ;
      RECT 1.525 0.675 1.695 0.845 ;
      RECT 1.525 2.490 1.695 2.660 ;
      RECT 1.525 2.860 1.695 3.030 ;
      RECT 1.525 3.230 1.695 3.400 ;
      RECT 1.525 3.600 1.695 3.770 ;
    LAYER met1 ;
      RECT 0.565 0.240 0.815 0.915 ;
      RECT 1.485 0.240 1.735 0.915 ;
      RECT 1.485 2.420 1.735 3.840 ;
  END
END obpcell__nor2_1

MACRO obpcell__nand3_1
  CLASS CORE ;
  FOREIGN obpcell__nand3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.515 1.105 1.935 2.215 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 2.435 1.105 2.625 2.295 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.821500 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.225 1.245 0.925 ;
        RECT 1.065 0.925 1.235 2.455 ;
        RECT 1.065 2.455 1.985 2.625 ;
        RECT 1.985 2.455 2.155 2.805 ;
        RECT 1.065 2.625 1.235 2.805 ;
        RECT 1.055 2.805 1.245 3.855 ;
        RECT 1.975 2.805 2.165 3.855 ;
    END
  END Y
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
      RECT 2.435 0.225 2.625 0.925 ;
      RECT 1.515 2.805 1.705 3.855 ;
      RECT 2.435 2.805 2.625 3.855 ;
    LAYER mcon ;
      RECT 2.445 0.305 2.615 0.475 ;
      RECT 2.445 0.675 2.615 0.845 ;
      RECT 1.525 2.875 1.695 3.045 ;
      RECT 2.445 2.875 2.615 3.045 ;
      RECT 1.525 3.245 1.695 3.415 ;
      RECT 2.445 3.245 2.615 3.415 ;
      RECT 1.525 3.615 1.695 3.785 ;
      RECT 2.445 3.615 2.615 3.785 ;
    LAYER met1 ;
      RECT 2.405 0.240 2.655 0.915 ;
      RECT 1.485 2.805 1.735 3.840 ;
      RECT 2.405 2.805 2.655 3.840 ;
  END
END obpcell__nand3_1

MACRO obpcell__nor3_1
  CLASS CORE ;
  FOREIGN obpcell__nor3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.515 1.515 1.935 2.295 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 2.435 1.105 2.625 2.295 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.713000 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.225 1.245 0.925 ;
        RECT 1.975 0.225 2.165 0.925 ;
        RECT 1.065 0.925 1.235 1.105 ;
        RECT 1.985 0.925 2.155 1.275 ;
        RECT 1.065 1.105 1.985 1.275 ;
        RECT 1.065 1.275 1.235 2.805 ;
        RECT 1.055 2.805 1.245 3.855 ;
    END
  END Y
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
      RECT 1.515 0.225 1.705 0.925 ;
      RECT 2.435 0.225 2.625 0.925 ;
      RECT 2.435 2.805 2.625 3.855 ;
    LAYER mcon ;
      RECT 1.525 0.305 1.695 0.475 ;
      RECT 2.445 0.305 2.615 0.475 ;
      RECT 1.525 0.675 1.695 0.845 ;
      RECT 2.445 0.675 2.615 0.845 ;
      RECT 2.445 2.875 2.615 3.045 ;
      RECT 2.445 3.245 2.615 3.415 ;
      RECT 2.445 3.615 2.615 3.785 ;
    LAYER met1 ;
      RECT 1.485 0.240 1.735 0.915 ;
      RECT 2.405 0.240 2.655 0.915 ;
      RECT 2.405 2.805 2.655 3.840 ;
  END
END obpcell__nor3_1

MACRO obpcell__tiehi_1
  CLASS CORE TIEHIGH ;
  FOREIGN obpcell__tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.128100 ;
    PORT
      LAYER li1 ;
        RECT 1.055 2.560 1.245 3.795 ;
    END
  END HI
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
      RECT 0.605 0.285 0.795 0.635 ;
      RECT 1.055 0.285 1.245 2.380 ;
      RECT 0.595 1.680 1.055 2.380 ;
      RECT 0.605 3.445 0.795 3.795 ;
    LAYER mcon ;
      RECT 0.615 0.375 0.785 0.545 ;
      RECT 0.615 3.535 0.785 3.705 ;
    LAYER met1 ;
      RECT 0.575 0.240 0.825 0.630 ;
      RECT 0.575 3.450 0.825 3.840 ;
  END
END obpcell__tiehi_1

MACRO obpcell__tielo_1
  CLASS CORE TIELOW ;
  FOREIGN obpcell__tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.128100 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.285 1.245 1.500 ;
    END
  END LO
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
      RECT 0.605 0.285 0.795 0.635 ;
      RECT 0.595 1.680 1.055 2.380 ;
      RECT 1.055 1.680 1.245 3.795 ;
      RECT 0.605 3.445 0.795 3.795 ;
    LAYER mcon ;
      RECT 0.615 0.375 0.785 0.545 ;
      RECT 0.615 3.535 0.785 3.705 ;
    LAYER met1 ;
      RECT 0.575 0.240 0.825 0.630 ;
      RECT 0.575 3.450 0.825 3.840 ;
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
    LAYER mcon ;
      RECT 0.190 0.100 0.360 0.270 ;
      RECT 0.560 0.100 0.730 0.270 ;
      RECT 0.190 3.810 0.360 3.980 ;
      RECT 0.560 3.810 0.730 3.980 ;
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
    LAYER mcon ;
      RECT 1.105 0.460 1.275 0.630 ;
      RECT 1.905 0.460 2.075 0.630 ;
      RECT 2.705 0.460 2.875 0.630 ;
      RECT 1.105 0.830 1.275 1.000 ;
      RECT 1.905 0.830 2.075 1.000 ;
      RECT 2.705 0.830 2.875 1.000 ;
      RECT 1.105 1.200 1.275 1.370 ;
      RECT 1.905 1.200 2.075 1.370 ;
      RECT 2.705 1.200 2.875 1.370 ;
      RECT 0.315 1.630 0.485 1.800 ;
    LAYER met1 ;
      RECT 1.065 0.240 1.315 1.440 ;
      RECT 1.865 0.240 2.115 1.440 ;
      RECT 2.665 0.240 2.915 1.440 ;
      RECT 0.275 1.560 0.525 3.840 ;
  END
END obpcell__decap_7

MACRO obpcell__inv_1_hvt
  CLASS CORE ;
  FOREIGN obpcell__inv_1_hvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.503250 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.225 1.245 3.720 ;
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
      RECT 0.605 0.225 0.795 0.925 ;
      RECT 0.605 2.670 0.795 3.720 ;
    LAYER mcon ;
      RECT 0.615 0.305 0.785 0.475 ;
      RECT 0.615 0.675 0.785 0.845 ;
      RECT 0.615 2.740 0.785 2.910 ;
      RECT 0.615 3.110 0.785 3.280 ;
      RECT 0.615 3.480 0.785 3.650 ;
    LAYER met1 ;
      RECT 0.575 0.240 0.825 0.915 ;
      RECT 0.575 2.670 0.825 3.840 ;
  END
END obpcell__inv_1_hvt

MACRO obpcell__inv_2_hvt
  CLASS CORE ;
  FOREIGN obpcell__inv_2_hvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.225 1.245 3.720 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.300 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.225 0.795 0.925 ;
      RECT 1.505 0.225 1.695 0.925 ;
      RECT 0.605 2.670 0.795 3.720 ;
      RECT 1.505 2.670 1.695 3.720 ;
    LAYER mcon ;
      RECT 0.615 0.305 0.785 0.475 ;
      RECT 1.515 0.305 1.685 0.475 ;
      RECT 0.615 0.675 0.785 0.845 ;
      RECT 1.515 0.675 1.685 0.845 ;
      RECT 0.615 2.740 0.785 2.910 ;
      RECT 1.515 2.740 1.685 2.910 ;
      RECT 0.615 3.110 0.785 3.280 ;
      RECT 1.515 3.110 1.685 3.280 ;
      RECT 0.615 3.480 0.785 3.650 ;
      RECT 1.515 3.480 1.685 3.650 ;
    LAYER met1 ;
      RECT 0.575 0.240 0.825 0.915 ;
      RECT 1.475 0.240 1.725 0.915 ;
      RECT 0.575 2.670 0.825 3.840 ;
      RECT 1.475 2.670 1.725 3.840 ;
  END
END obpcell__inv_2_hvt

MACRO obpcell__buf_2_hvt
  CLASS CORE ;
  FOREIGN obpcell__buf_2_hvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.635 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 2.435 0.225 2.625 3.720 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 3.680 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.985 0.225 2.175 0.925 ;
      RECT 2.885 0.225 3.075 0.925 ;
      RECT 0.605 0.285 0.795 0.635 ;
      RECT 1.055 0.285 1.245 3.720 ;
      RECT 1.245 1.445 2.165 2.145 ;
      RECT 1.985 2.670 2.175 3.720 ;
      RECT 2.885 2.670 3.075 3.720 ;
      RECT 0.605 3.020 0.795 3.720 ;
    LAYER mcon ;
      RECT 1.995 0.305 2.165 0.475 ;
      RECT 2.895 0.305 3.065 0.475 ;
      RECT 0.615 0.375 0.785 0.545 ;
      RECT 1.995 0.675 2.165 0.845 ;
      RECT 2.895 0.675 3.065 0.845 ;
      RECT 1.995 2.740 2.165 2.910 ;
      RECT 2.895 2.740 3.065 2.910 ;
      RECT 0.615 3.100 0.785 3.270 ;
      RECT 1.995 3.110 2.165 3.280 ;
      RECT 2.895 3.110 3.065 3.280 ;
      RECT 0.615 3.470 0.785 3.640 ;
      RECT 1.995 3.480 2.165 3.650 ;
      RECT 2.895 3.480 3.065 3.650 ;
    LAYER met1 ;
      RECT 0.575 0.240 0.825 0.630 ;
      RECT 1.955 0.240 2.205 0.915 ;
      RECT 2.855 0.240 3.105 0.915 ;
      RECT 1.955 2.670 2.205 3.840 ;
      RECT 2.855 2.670 3.105 3.840 ;
      RECT 0.575 3.030 0.825 3.840 ;
  END
END obpcell__buf_2_hvt

MACRO obpcell__buf_4_hvt
  CLASS CORE ;
  FOREIGN obpcell__buf_4_hvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.295 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.660000 ;
    PORT
      LAYER li1 ;
        RECT 2.435 0.225 2.625 3.620 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 3.680 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.225 0.795 0.925 ;
      RECT 1.055 0.225 1.245 3.720 ;
      RECT 1.985 0.225 2.175 1.275 ;
      RECT 2.885 0.225 3.075 1.275 ;
      RECT 1.245 1.540 2.165 2.240 ;
      RECT 1.985 2.570 2.175 3.620 ;
      RECT 2.885 2.570 3.075 3.620 ;
      RECT 0.605 2.670 0.795 3.720 ;
    LAYER mcon ;
      RECT 1.995 0.295 2.165 0.465 ;
      RECT 2.895 0.295 3.065 0.465 ;
      RECT 0.615 0.305 0.785 0.475 ;
      RECT 1.995 0.665 2.165 0.835 ;
      RECT 2.895 0.665 3.065 0.835 ;
      RECT 0.615 0.675 0.785 0.845 ;
      RECT 1.995 1.035 2.165 1.205 ;
      RECT 2.895 1.035 3.065 1.205 ;
      RECT 1.995 2.640 2.165 2.810 ;
      RECT 2.895 2.640 3.065 2.810 ;
      RECT 0.615 2.740 0.785 2.910 ;
      RECT 1.995 3.010 2.165 3.180 ;
      RECT 2.895 3.010 3.065 3.180 ;
      RECT 0.615 3.110 0.785 3.280 ;
      RECT 1.995 3.380 2.165 3.550 ;
      RECT 2.895 3.380 3.065 3.550 ;
      RECT 0.615 3.480 0.785 3.650 ;
    LAYER met1 ;
      RECT 0.575 0.240 0.825 0.915 ;
      RECT 1.955 0.240 2.205 1.275 ;
      RECT 2.855 0.240 3.105 1.275 ;
      RECT 1.955 2.570 2.205 3.770 ;
      RECT 2.855 2.570 3.105 3.770 ;
      RECT 0.575 2.670 0.825 3.840 ;
      RECT 1.955 3.770 3.105 3.840 ;
  END
END obpcell__buf_4_hvt

MACRO obpcell__nand2_1_hvt
  CLASS CORE ;
  FOREIGN obpcell__nand2_1_hvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.515 1.105 1.705 2.295 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 0.225 0.785 0.925 ;
        RECT 0.785 0.755 1.235 0.925 ;
        RECT 1.065 0.925 1.235 2.670 ;
        RECT 1.055 2.670 1.245 3.720 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.300 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.515 0.225 1.705 0.925 ;
      RECT 0.595 2.670 0.785 3.720 ;
      RECT 1.515 2.670 1.705 3.720 ;
    LAYER mcon ;
      RECT 1.525 0.305 1.695 0.475 ;
      RECT 1.525 0.675 1.695 0.845 ;
      RECT 0.605 2.740 0.775 2.910 ;
      RECT 1.525 2.740 1.695 2.910 ;
      RECT 0.605 3.110 0.775 3.280 ;
      RECT 1.525 3.110 1.695 3.280 ;
      RECT 0.605 3.480 0.775 3.650 ;
      RECT 1.525 3.480 1.695 3.650 ;
    LAYER met1 ;
      RECT 1.485 0.240 1.735 0.915 ;
      RECT 0.565 2.670 0.815 3.840 ;
      RECT 1.485 2.670 1.735 3.840 ;
  END
END obpcell__nand2_1_hvt

MACRO obpcell__nor2_1_hvt
  CLASS CORE ;
  FOREIGN obpcell__nor2_1_hvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.307500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 1.960 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.307500 ;
    PORT
      LAYER li1 ;
        RECT 1.515 1.105 1.705 1.960 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.635500 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.225 1.245 0.925 ;
        RECT 1.065 0.925 1.235 2.295 ;
        RECT 0.595 2.295 0.785 3.695 ;
        RECT 0.785 2.295 1.235 2.465 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.300 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.595 0.225 0.785 0.925 ;
      RECT 1.515 0.225 1.705 0.925 ;
      RECT 1.515 2.295 1.705 3.695 ;
    LAYER mcon ;
      RECT 0.605 0.305 0.775 0.475 ;
      RECT 1.525 0.305 1.695 0.475 ;
      RECT 0.605 0.675 0.775 0.845 ;
      RECT 1.525 0.675 1.695 0.845 ;
      RECT 1.525 2.355 1.695 2.525 ;
      RECT 1.525 2.725 1.695 2.895 ;
      RECT 1.525 3.095 1.695 3.265 ;
      RECT 1.525 3.465 1.695 3.635 ;
    LAYER met1 ;
      RECT 0.565 0.240 0.815 0.915 ;
      RECT 1.485 0.240 1.735 0.915 ;
      RECT 1.485 2.285 1.735 3.840 ;
  END
END obpcell__nor2_1_hvt

MACRO obpcell__nand3_1_hvt
  CLASS CORE ;
  FOREIGN obpcell__nand3_1_hvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.515 1.105 1.935 2.145 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 2.435 1.105 2.625 2.295 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.821500 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.225 1.245 0.925 ;
        RECT 1.065 0.925 1.235 2.490 ;
        RECT 1.235 2.320 2.155 2.490 ;
        RECT 1.065 2.490 1.235 2.670 ;
        RECT 1.985 2.490 2.155 2.670 ;
        RECT 1.055 2.670 1.245 3.720 ;
        RECT 1.975 2.670 2.165 3.720 ;
    END
  END Y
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
      RECT 2.435 0.225 2.625 0.925 ;
      RECT 1.515 2.670 1.705 3.720 ;
      RECT 2.435 2.670 2.625 3.720 ;
    LAYER mcon ;
      RECT 2.445 0.305 2.615 0.475 ;
      RECT 2.445 0.675 2.615 0.845 ;
      RECT 1.525 2.740 1.695 2.910 ;
      RECT 2.445 2.740 2.615 2.910 ;
      RECT 1.525 3.110 1.695 3.280 ;
      RECT 2.445 3.110 2.615 3.280 ;
      RECT 1.525 3.480 1.695 3.650 ;
      RECT 2.445 3.480 2.615 3.650 ;
    LAYER met1 ;
      RECT 2.405 0.240 2.655 0.915 ;
      RECT 1.485 2.670 1.735 3.840 ;
      RECT 2.405 2.670 2.655 3.840 ;
  END
END obpcell__nand3_1_hvt

MACRO obpcell__nor3_1_hvt
  CLASS CORE ;
  FOREIGN obpcell__nor3_1_hvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.105 0.785 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.515 1.445 1.935 2.295 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 2.435 1.105 2.625 2.295 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.713000 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.225 1.245 0.925 ;
        RECT 1.975 0.225 2.165 0.925 ;
        RECT 1.065 0.925 1.235 1.105 ;
        RECT 1.985 0.925 2.155 1.275 ;
        RECT 1.065 1.105 1.985 1.275 ;
        RECT 1.065 1.275 1.235 2.670 ;
        RECT 1.055 2.670 1.245 3.720 ;
    END
  END Y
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
      RECT 1.515 0.225 1.705 0.925 ;
      RECT 2.435 0.225 2.625 0.925 ;
      RECT 2.435 2.670 2.625 3.720 ;
    LAYER mcon ;
      RECT 1.525 0.305 1.695 0.475 ;
      RECT 2.445 0.305 2.615 0.475 ;
      RECT 1.525 0.675 1.695 0.845 ;
      RECT 2.445 0.675 2.615 0.845 ;
      RECT 2.445 2.740 2.615 2.910 ;
      RECT 2.445 3.110 2.615 3.280 ;
      RECT 2.445 3.480 2.615 3.650 ;
    LAYER met1 ;
      RECT 1.485 0.240 1.735 0.915 ;
      RECT 2.405 0.240 2.655 0.915 ;
      RECT 2.405 2.670 2.655 3.840 ;
  END
END obpcell__nor3_1_hvt

MACRO obpcell__tiehi_1_hvt
  CLASS CORE TIEHIGH ;
  FOREIGN obpcell__tiehi_1_hvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.128100 ;
    PORT
      LAYER li1 ;
        RECT 1.055 2.490 1.245 3.660 ;
    END
  END HI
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
      RECT 0.605 0.285 0.795 0.635 ;
      RECT 1.055 0.285 1.245 2.310 ;
      RECT 0.595 1.610 1.055 2.310 ;
      RECT 0.605 3.310 0.795 3.660 ;
    LAYER mcon ;
      RECT 0.615 0.375 0.785 0.545 ;
      RECT 0.615 3.400 0.785 3.570 ;
    LAYER met1 ;
      RECT 0.575 0.240 0.825 0.630 ;
      RECT 0.575 3.315 0.825 3.840 ;
  END
END obpcell__tiehi_1_hvt

MACRO obpcell__tielo_1_hvt
  CLASS CORE TIELOW ;
  FOREIGN obpcell__tielo_1_hvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.128100 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.285 1.245 1.430 ;
    END
  END LO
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
      RECT 0.605 0.285 0.795 0.635 ;
      RECT 0.595 1.610 1.055 2.310 ;
      RECT 1.055 1.610 1.245 3.660 ;
      RECT 0.605 3.310 0.795 3.660 ;
    LAYER mcon ;
      RECT 0.615 0.375 0.785 0.545 ;
      RECT 0.615 3.400 0.785 3.570 ;
    LAYER met1 ;
      RECT 0.575 0.240 0.825 0.630 ;
      RECT 0.575 3.315 0.825 3.840 ;
  END
END obpcell__tielo_1_hvt

END LIBRARY
