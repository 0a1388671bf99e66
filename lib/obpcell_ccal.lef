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

MACRO obpcell__ccal_inv_1
  CLASS CORE ;
  FOREIGN obpcell__ccal_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 3.815 1.445 4.005 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 3.355 0.380 3.545 1.080 ;
        RECT 3.365 1.080 3.535 2.640 ;
        RECT 3.355 2.640 3.545 3.690 ;
    END
  END Y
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
        RECT 0.000 0.000 4.600 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 4.600 4.080 ;
    END
  END VPB
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.290 4.600 1.770 ;
    END
  END VPC
  PIN VPCB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.310 4.600 2.790 ;
    END
  END VPCB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.600 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.655 0.380 1.845 1.080 ;
      RECT 2.115 0.380 2.305 2.200 ;
      RECT 3.815 0.380 4.005 1.080 ;
      RECT 0.995 1.180 1.385 1.880 ;
      RECT 0.485 1.390 0.995 1.670 ;
      RECT 1.195 1.880 1.385 3.690 ;
      RECT 2.115 2.200 2.505 2.900 ;
      RECT 2.505 2.410 3.015 2.690 ;
      RECT 1.655 2.640 1.845 3.690 ;
      RECT 3.815 2.640 4.005 3.690 ;
    LAYER mcon ;
      RECT 1.665 0.460 1.835 0.630 ;
      RECT 3.825 0.460 3.995 0.630 ;
      RECT 1.665 0.830 1.835 1.000 ;
      RECT 3.825 0.830 3.995 1.000 ;
      RECT 0.555 1.445 0.725 1.615 ;
      RECT 0.925 1.445 1.095 1.615 ;
      RECT 2.405 2.465 2.575 2.635 ;
      RECT 2.775 2.465 2.945 2.635 ;
      RECT 1.665 2.710 1.835 2.880 ;
      RECT 3.825 2.710 3.995 2.880 ;
      RECT 1.665 3.080 1.835 3.250 ;
      RECT 3.825 3.080 3.995 3.250 ;
      RECT 1.665 3.450 1.835 3.620 ;
      RECT 3.825 3.450 3.995 3.620 ;
    LAYER met1 ;
      RECT 1.625 0.390 3.785 0.530 ;
      RECT 3.785 0.390 4.035 1.070 ;
      RECT 1.625 0.530 1.875 1.070 ;
      RECT 0.485 1.390 1.165 1.670 ;
      RECT 2.335 2.410 3.015 2.690 ;
      RECT 1.625 2.640 1.875 3.550 ;
      RECT 3.785 2.640 4.035 3.690 ;
      RECT 1.625 3.550 3.785 3.690 ;
    LAYER via ;
      RECT 0.585 1.455 0.735 1.605 ;
      RECT 0.915 1.455 1.065 1.605 ;
      RECT 2.435 2.475 2.585 2.625 ;
      RECT 2.765 2.475 2.915 2.625 ;
  END
END obpcell__ccal_inv_1

MACRO obpcell__ccal_buf_1
  CLASS CORE ;
  FOREIGN obpcell__ccal_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 3.815 1.445 4.005 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 4.735 0.380 4.925 1.080 ;
        RECT 4.745 1.080 4.915 2.640 ;
        RECT 4.735 2.640 4.925 3.690 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.740 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 8.740 4.080 ;
    END
  END VPB
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.290 8.740 1.770 ;
    END
  END VPC
  PIN VPCB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.310 8.740 2.790 ;
    END
  END VPCB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 8.740 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.655 0.380 1.845 1.080 ;
      RECT 2.115 0.380 2.305 2.200 ;
      RECT 3.355 0.380 3.545 3.690 ;
      RECT 3.815 0.380 4.005 1.080 ;
      RECT 5.195 0.380 5.385 1.080 ;
      RECT 6.475 0.380 6.665 2.200 ;
      RECT 6.935 0.380 7.125 1.080 ;
      RECT 0.995 1.180 1.385 1.880 ;
      RECT 7.395 1.180 7.785 1.880 ;
      RECT 0.485 1.390 0.995 1.670 ;
      RECT 7.785 1.390 8.295 1.670 ;
      RECT 5.195 1.435 5.385 2.210 ;
      RECT 1.195 1.880 1.385 3.690 ;
      RECT 7.395 1.880 7.585 3.690 ;
      RECT 2.115 2.200 2.505 2.900 ;
      RECT 6.275 2.200 6.665 2.900 ;
      RECT 2.505 2.410 3.015 2.690 ;
      RECT 5.765 2.410 6.275 2.690 ;
      RECT 1.655 2.640 1.845 3.690 ;
      RECT 3.815 2.640 4.005 3.690 ;
      RECT 5.195 2.640 5.385 3.690 ;
      RECT 6.935 2.640 7.125 3.690 ;
    LAYER mcon ;
      RECT 1.665 0.460 1.835 0.630 ;
      RECT 3.825 0.460 3.995 0.630 ;
      RECT 5.205 0.460 5.375 0.630 ;
      RECT 6.945 0.460 7.115 0.630 ;
      RECT 1.665 0.830 1.835 1.000 ;
      RECT 3.825 0.830 3.995 1.000 ;
      RECT 5.205 0.830 5.375 1.000 ;
      RECT 6.945 0.830 7.115 1.000 ;
      RECT 0.555 1.445 0.725 1.615 ;
      RECT 0.925 1.445 1.095 1.615 ;
      RECT 3.365 1.445 3.535 1.615 ;
      RECT 5.205 1.445 5.375 1.615 ;
      RECT 7.685 1.445 7.855 1.615 ;
      RECT 8.055 1.445 8.225 1.615 ;
      RECT 2.405 2.465 2.575 2.635 ;
      RECT 2.775 2.465 2.945 2.635 ;
      RECT 5.835 2.465 6.005 2.635 ;
      RECT 6.205 2.465 6.375 2.635 ;
      RECT 1.665 2.710 1.835 2.880 ;
      RECT 3.825 2.710 3.995 2.880 ;
      RECT 5.205 2.710 5.375 2.880 ;
      RECT 6.945 2.710 7.115 2.880 ;
      RECT 1.665 3.080 1.835 3.250 ;
      RECT 3.825 3.080 3.995 3.250 ;
      RECT 5.205 3.080 5.375 3.250 ;
      RECT 6.945 3.080 7.115 3.250 ;
      RECT 1.665 3.450 1.835 3.620 ;
      RECT 3.825 3.450 3.995 3.620 ;
      RECT 5.205 3.450 5.375 3.620 ;
      RECT 6.945 3.450 7.115 3.620 ;
    LAYER met1 ;
      RECT 1.625 0.390 3.785 0.530 ;
      RECT 3.785 0.390 4.035 1.070 ;
      RECT 5.165 0.390 6.905 0.530 ;
      RECT 6.905 0.390 7.155 1.070 ;
      RECT 1.625 0.530 1.875 1.070 ;
      RECT 5.165 0.530 5.415 1.070 ;
      RECT 0.485 1.390 1.165 1.670 ;
      RECT 7.615 1.390 8.295 1.670 ;
      RECT 3.295 1.405 3.605 1.460 ;
      RECT 5.135 1.405 5.445 1.655 ;
      RECT 3.295 1.460 5.135 1.600 ;
      RECT 3.295 1.600 3.605 1.655 ;
      RECT 2.335 2.410 3.015 2.690 ;
      RECT 5.765 2.410 6.445 2.690 ;
      RECT 1.625 2.640 1.875 3.550 ;
      RECT 3.785 2.640 4.035 3.690 ;
      RECT 5.165 2.640 5.415 3.550 ;
      RECT 6.905 2.640 7.155 3.690 ;
      RECT 1.625 3.550 3.785 3.690 ;
      RECT 5.165 3.550 6.905 3.690 ;
    LAYER via ;
      RECT 0.585 1.455 0.735 1.605 ;
      RECT 0.915 1.455 1.065 1.605 ;
      RECT 7.715 1.455 7.865 1.605 ;
      RECT 8.045 1.455 8.195 1.605 ;
      RECT 2.435 2.475 2.585 2.625 ;
      RECT 2.765 2.475 2.915 2.625 ;
      RECT 5.865 2.475 6.015 2.625 ;
      RECT 6.195 2.475 6.345 2.625 ;
  END
END obpcell__ccal_buf_1

MACRO obpcell__ccal_nand2_1
  CLASS CORE ;
  FOREIGN obpcell__ccal_nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 3.355 1.445 3.545 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 4.275 1.445 4.465 2.295 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 3.355 0.380 3.545 1.080 ;
        RECT 3.545 0.910 3.995 1.080 ;
        RECT 3.825 1.080 3.995 2.640 ;
        RECT 3.815 2.640 4.005 3.690 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 5.060 4.080 ;
    END
  END VPB
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.290 5.060 1.770 ;
    END
  END VPC
  PIN VPCB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.310 5.060 2.790 ;
    END
  END VPCB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.060 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.615 0.380 1.805 1.080 ;
      RECT 2.075 0.380 2.265 2.200 ;
      RECT 4.275 0.380 4.465 1.080 ;
      RECT 0.955 1.180 1.345 1.880 ;
      RECT 0.445 1.390 0.955 1.670 ;
      RECT 1.155 1.880 1.345 3.690 ;
      RECT 2.075 2.200 2.465 2.900 ;
      RECT 2.465 2.410 2.975 2.690 ;
      RECT 1.615 2.640 1.805 3.690 ;
      RECT 3.355 2.640 3.545 3.690 ;
      RECT 4.275 2.640 4.465 3.690 ;
    LAYER mcon ;
      RECT 1.625 0.460 1.795 0.630 ;
      RECT 4.285 0.460 4.455 0.630 ;
      RECT 1.625 0.830 1.795 1.000 ;
      RECT 4.285 0.830 4.455 1.000 ;
      RECT 0.515 1.445 0.685 1.615 ;
      RECT 0.885 1.445 1.055 1.615 ;
      RECT 2.365 2.465 2.535 2.635 ;
      RECT 2.735 2.465 2.905 2.635 ;
      RECT 1.625 2.710 1.795 2.880 ;
      RECT 3.365 2.710 3.535 2.880 ;
      RECT 4.285 2.710 4.455 2.880 ;
      RECT 1.625 3.080 1.795 3.250 ;
      RECT 3.365 3.080 3.535 3.250 ;
      RECT 4.285 3.080 4.455 3.250 ;
      RECT 1.625 3.450 1.795 3.620 ;
      RECT 3.365 3.450 3.535 3.620 ;
      RECT 4.285 3.450 4.455 3.620 ;
    LAYER met1 ;
      RECT 1.585 0.390 4.245 0.530 ;
      RECT 4.245 0.390 4.495 1.070 ;
      RECT 1.585 0.530 1.835 1.070 ;
      RECT 0.445 1.390 1.125 1.670 ;
      RECT 2.295 2.410 2.975 2.690 ;
      RECT 1.585 2.640 1.835 3.550 ;
      RECT 3.325 2.640 3.575 3.550 ;
      RECT 4.245 2.640 4.495 3.690 ;
      RECT 1.585 3.550 4.245 3.690 ;
    LAYER via ;
      RECT 0.545 1.455 0.695 1.605 ;
      RECT 0.875 1.455 1.025 1.605 ;
      RECT 2.395 2.475 2.545 2.625 ;
      RECT 2.725 2.475 2.875 2.625 ;
  END
END obpcell__ccal_nand2_1

MACRO obpcell__ccal_nor2_1
  CLASS CORE ;
  FOREIGN obpcell__ccal_nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 3.355 1.445 3.545 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 4.275 1.445 4.465 2.295 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 3.815 0.380 4.005 1.080 ;
        RECT 3.825 1.080 3.995 2.640 ;
        RECT 3.355 2.640 3.545 3.690 ;
        RECT 3.545 2.640 3.995 2.810 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 5.060 4.080 ;
    END
  END VPB
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.290 5.060 1.770 ;
    END
  END VPC
  PIN VPCB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.310 5.060 2.790 ;
    END
  END VPCB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.060 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.615 0.380 1.805 1.080 ;
      RECT 2.075 0.380 2.265 2.200 ;
      RECT 3.355 0.380 3.545 1.080 ;
      RECT 4.275 0.380 4.465 1.080 ;
      RECT 0.955 1.180 1.345 1.880 ;
      RECT 0.445 1.390 0.955 1.670 ;
      RECT 1.155 1.880 1.345 3.690 ;
      RECT 2.075 2.200 2.465 2.900 ;
      RECT 2.465 2.410 2.975 2.690 ;
      RECT 1.615 2.640 1.805 3.690 ;
      RECT 4.275 2.640 4.465 3.690 ;
    LAYER mcon ;
      RECT 1.625 0.460 1.795 0.630 ;
      RECT 3.365 0.460 3.535 0.630 ;
      RECT 4.285 0.460 4.455 0.630 ;
      RECT 1.625 0.830 1.795 1.000 ;
      RECT 3.365 0.830 3.535 1.000 ;
      RECT 4.285 0.830 4.455 1.000 ;
      RECT 0.515 1.445 0.685 1.615 ;
      RECT 0.885 1.445 1.055 1.615 ;
      RECT 2.365 2.465 2.535 2.635 ;
      RECT 2.735 2.465 2.905 2.635 ;
      RECT 1.625 2.710 1.795 2.880 ;
      RECT 4.285 2.710 4.455 2.880 ;
      RECT 1.625 3.080 1.795 3.250 ;
      RECT 4.285 3.080 4.455 3.250 ;
      RECT 1.625 3.450 1.795 3.620 ;
      RECT 4.285 3.450 4.455 3.620 ;
    LAYER met1 ;
      RECT 1.585 0.390 4.245 0.530 ;
      RECT 4.245 0.390 4.495 1.070 ;
      RECT 1.585 0.530 1.835 1.070 ;
      RECT 3.325 0.530 3.575 1.070 ;
      RECT 0.445 1.390 1.125 1.670 ;
      RECT 2.295 2.410 2.975 2.690 ;
      RECT 1.585 2.640 1.835 3.550 ;
      RECT 4.245 2.640 4.495 3.690 ;
      RECT 1.585 3.550 4.245 3.690 ;
    LAYER via ;
      RECT 0.545 1.455 0.695 1.605 ;
      RECT 0.875 1.455 1.025 1.605 ;
      RECT 2.395 2.475 2.545 2.625 ;
      RECT 2.725 2.475 2.875 2.625 ;
  END
END obpcell__ccal_nor2_1

MACRO obpcell__ccal_xor2_1
  CLASS CORE ;
  FOREIGN obpcell__ccal_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 3.355 1.095 3.545 2.975 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 4.275 1.105 4.465 2.985 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.453600 ;
    PORT
      LAYER li1 ;
        RECT 6.575 0.380 6.765 0.730 ;
        RECT 5.665 0.560 6.575 0.730 ;
        RECT 5.665 0.730 5.835 3.200 ;
        RECT 5.655 3.200 5.845 3.550 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.580 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 10.580 4.080 ;
    END
  END VPB
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.290 10.580 1.770 ;
    END
  END VPC
  PIN VPCB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.310 10.580 2.790 ;
    END
  END VPCB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 10.580 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.615 0.380 1.805 0.730 ;
      RECT 2.075 0.380 2.265 2.200 ;
      RECT 3.355 0.380 3.545 0.730 ;
      RECT 3.815 0.380 4.005 3.520 ;
      RECT 4.275 0.380 4.465 0.730 ;
      RECT 5.195 0.380 5.385 0.730 ;
      RECT 7.035 0.380 7.225 0.730 ;
      RECT 8.315 0.380 8.505 2.200 ;
      RECT 8.775 0.380 8.965 0.730 ;
      RECT 6.115 1.095 6.305 2.305 ;
      RECT 0.955 1.180 1.345 1.880 ;
      RECT 9.235 1.180 9.625 1.880 ;
      RECT 0.445 1.390 0.955 1.670 ;
      RECT 9.625 1.390 10.135 1.670 ;
      RECT 5.195 1.605 5.385 2.985 ;
      RECT 7.035 1.605 7.225 2.640 ;
      RECT 1.155 1.880 1.345 3.700 ;
      RECT 9.235 1.880 9.425 3.660 ;
      RECT 2.075 2.200 2.465 2.900 ;
      RECT 8.115 2.200 8.505 2.900 ;
      RECT 2.465 2.410 2.975 2.690 ;
      RECT 7.605 2.410 8.115 2.690 ;
      RECT 5.195 3.200 5.385 3.730 ;
      RECT 6.115 3.200 6.305 3.550 ;
      RECT 6.575 3.200 6.765 3.900 ;
      RECT 7.035 3.200 7.225 3.550 ;
      RECT 8.775 3.310 8.965 3.660 ;
      RECT 1.615 3.350 1.805 3.700 ;
      RECT 3.355 3.350 3.545 3.700 ;
      RECT 3.545 3.350 3.815 3.520 ;
      RECT 4.275 3.350 4.465 3.700 ;
      RECT 5.195 3.730 6.575 3.900 ;
    LAYER mcon ;
      RECT 1.625 0.470 1.795 0.640 ;
      RECT 3.365 0.470 3.535 0.640 ;
      RECT 4.285 0.470 4.455 0.640 ;
      RECT 5.205 0.470 5.375 0.640 ;
      RECT 7.045 0.470 7.215 0.640 ;
      RECT 8.785 0.470 8.955 0.640 ;
      RECT 3.365 1.105 3.535 1.275 ;
      RECT 6.125 1.105 6.295 1.275 ;
      RECT 0.515 1.445 0.685 1.615 ;
      RECT 0.885 1.445 1.055 1.615 ;
      RECT 9.525 1.445 9.695 1.615 ;
      RECT 9.895 1.445 10.065 1.615 ;
      RECT 3.825 2.460 3.995 2.630 ;
      RECT 7.045 2.460 7.215 2.630 ;
      RECT 2.365 2.465 2.535 2.635 ;
      RECT 2.735 2.465 2.905 2.635 ;
      RECT 7.675 2.465 7.845 2.635 ;
      RECT 8.045 2.465 8.215 2.635 ;
      RECT 4.285 2.805 4.455 2.975 ;
      RECT 5.205 2.805 5.375 2.975 ;
      RECT 7.045 3.290 7.215 3.460 ;
      RECT 8.785 3.400 8.955 3.570 ;
      RECT 1.625 3.440 1.795 3.610 ;
      RECT 4.285 3.440 4.455 3.610 ;
    LAYER met1 ;
      RECT 1.585 0.390 4.245 0.530 ;
      RECT 4.245 0.390 4.495 0.725 ;
      RECT 5.165 0.390 8.745 0.530 ;
      RECT 8.745 0.390 8.995 0.725 ;
      RECT 1.585 0.530 1.835 0.725 ;
      RECT 3.325 0.530 3.575 0.725 ;
      RECT 5.165 0.530 5.415 0.725 ;
      RECT 7.005 0.530 7.255 0.725 ;
      RECT 3.295 1.065 3.605 1.120 ;
      RECT 6.055 1.065 6.365 1.315 ;
      RECT 3.295 1.120 6.055 1.260 ;
      RECT 3.295 1.260 3.605 1.315 ;
      RECT 0.445 1.390 1.125 1.670 ;
      RECT 9.455 1.390 10.135 1.670 ;
      RECT 2.295 2.410 2.975 2.690 ;
      RECT 7.605 2.410 8.285 2.690 ;
      RECT 3.755 2.420 4.065 2.475 ;
      RECT 6.975 2.420 7.285 2.670 ;
      RECT 3.755 2.475 6.975 2.615 ;
      RECT 3.755 2.615 4.065 2.670 ;
      RECT 4.215 2.765 4.525 2.820 ;
      RECT 5.135 2.765 5.445 3.015 ;
      RECT 4.215 2.820 5.135 2.960 ;
      RECT 4.215 2.960 4.525 3.015 ;
      RECT 7.005 3.205 7.255 3.550 ;
      RECT 8.745 3.315 8.995 3.690 ;
      RECT 1.585 3.355 1.835 3.550 ;
      RECT 4.245 3.355 4.495 3.690 ;
      RECT 1.585 3.550 4.245 3.690 ;
      RECT 7.005 3.550 8.745 3.690 ;
    LAYER via ;
      RECT 0.545 1.455 0.695 1.605 ;
      RECT 0.875 1.455 1.025 1.605 ;
      RECT 9.555 1.455 9.705 1.605 ;
      RECT 9.885 1.455 10.035 1.605 ;
      RECT 2.395 2.475 2.545 2.625 ;
      RECT 2.725 2.475 2.875 2.625 ;
      RECT 7.705 2.475 7.855 2.625 ;
      RECT 8.035 2.475 8.185 2.625 ;
  END
END obpcell__ccal_xor2_1

MACRO obpcell__ccal_xnor2_1
  CLASS CORE ;
  FOREIGN obpcell__ccal_xnor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 3.355 1.095 3.545 2.975 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 4.275 1.105 4.465 2.985 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.453600 ;
    PORT
      LAYER li1 ;
        RECT 5.655 0.530 5.845 0.880 ;
        RECT 5.665 0.880 5.835 3.310 ;
        RECT 5.665 3.310 6.575 3.480 ;
        RECT 6.575 3.310 6.765 3.660 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.580 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 10.580 4.080 ;
    END
  END VPB
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.290 10.580 1.770 ;
    END
  END VPC
  PIN VPCB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.310 10.580 2.790 ;
    END
  END VPCB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 10.580 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 5.195 0.180 6.575 0.350 ;
      RECT 6.575 0.180 6.765 0.880 ;
      RECT 5.195 0.350 5.385 0.880 ;
      RECT 1.615 0.380 1.805 0.730 ;
      RECT 2.075 0.380 2.265 2.200 ;
      RECT 3.355 0.380 3.545 0.730 ;
      RECT 4.275 0.380 4.465 0.730 ;
      RECT 8.315 0.380 8.505 2.200 ;
      RECT 8.775 0.380 8.965 0.730 ;
      RECT 6.115 0.530 6.305 0.880 ;
      RECT 7.035 0.530 7.225 0.880 ;
      RECT 3.545 0.560 3.815 0.730 ;
      RECT 3.815 0.560 4.005 3.700 ;
      RECT 6.115 1.095 6.305 2.435 ;
      RECT 0.955 1.180 1.345 1.880 ;
      RECT 9.235 1.180 9.625 1.880 ;
      RECT 0.445 1.390 0.955 1.670 ;
      RECT 9.625 1.390 10.135 1.670 ;
      RECT 5.195 1.735 5.385 2.985 ;
      RECT 7.035 1.735 7.225 2.640 ;
      RECT 1.155 1.880 1.345 3.700 ;
      RECT 9.235 1.880 9.425 3.660 ;
      RECT 2.075 2.200 2.465 2.900 ;
      RECT 8.115 2.200 8.505 2.900 ;
      RECT 2.465 2.410 2.975 2.690 ;
      RECT 7.605 2.410 8.115 2.690 ;
      RECT 5.195 3.310 5.385 3.660 ;
      RECT 7.035 3.310 7.225 3.660 ;
      RECT 8.775 3.310 8.965 3.660 ;
      RECT 1.615 3.350 1.805 3.700 ;
      RECT 3.355 3.350 3.545 3.700 ;
      RECT 4.275 3.350 4.465 3.700 ;
    LAYER mcon ;
      RECT 1.625 0.470 1.795 0.640 ;
      RECT 4.285 0.470 4.455 0.640 ;
      RECT 8.785 0.470 8.955 0.640 ;
      RECT 7.045 0.620 7.215 0.790 ;
      RECT 3.365 1.105 3.535 1.275 ;
      RECT 6.125 1.105 6.295 1.275 ;
      RECT 0.515 1.445 0.685 1.615 ;
      RECT 0.885 1.445 1.055 1.615 ;
      RECT 9.525 1.445 9.695 1.615 ;
      RECT 9.895 1.445 10.065 1.615 ;
      RECT 3.825 2.460 3.995 2.630 ;
      RECT 7.045 2.460 7.215 2.630 ;
      RECT 2.365 2.465 2.535 2.635 ;
      RECT 2.735 2.465 2.905 2.635 ;
      RECT 7.675 2.465 7.845 2.635 ;
      RECT 8.045 2.465 8.215 2.635 ;
      RECT 4.285 2.805 4.455 2.975 ;
      RECT 5.205 2.805 5.375 2.975 ;
      RECT 5.205 3.400 5.375 3.570 ;
      RECT 7.045 3.400 7.215 3.570 ;
      RECT 8.785 3.400 8.955 3.570 ;
      RECT 1.625 3.440 1.795 3.610 ;
      RECT 3.365 3.440 3.535 3.610 ;
      RECT 4.285 3.440 4.455 3.610 ;
    LAYER met1 ;
      RECT 1.585 0.390 4.245 0.530 ;
      RECT 4.245 0.390 4.495 0.725 ;
      RECT 7.005 0.390 8.745 0.530 ;
      RECT 8.745 0.390 8.995 0.725 ;
      RECT 1.585 0.530 1.835 0.725 ;
      RECT 7.005 0.530 7.255 0.875 ;
      RECT 3.295 1.065 3.605 1.120 ;
      RECT 6.055 1.065 6.365 1.315 ;
      RECT 3.295 1.120 6.055 1.260 ;
      RECT 3.295 1.260 3.605 1.315 ;
      RECT 0.445 1.390 1.125 1.670 ;
      RECT 9.455 1.390 10.135 1.670 ;
      RECT 2.295 2.410 2.975 2.690 ;
      RECT 7.605 2.410 8.285 2.690 ;
      RECT 3.755 2.420 4.065 2.475 ;
      RECT 6.975 2.420 7.285 2.670 ;
      RECT 3.755 2.475 6.975 2.615 ;
      RECT 3.755 2.615 4.065 2.670 ;
      RECT 4.215 2.765 4.525 2.820 ;
      RECT 5.135 2.765 5.445 3.015 ;
      RECT 4.215 2.820 5.135 2.960 ;
      RECT 4.215 2.960 4.525 3.015 ;
      RECT 5.165 3.315 5.415 3.550 ;
      RECT 7.005 3.315 7.255 3.550 ;
      RECT 8.745 3.315 8.995 3.690 ;
      RECT 1.585 3.355 1.835 3.550 ;
      RECT 3.325 3.355 3.575 3.550 ;
      RECT 4.245 3.355 4.495 3.690 ;
      RECT 1.585 3.550 4.245 3.690 ;
      RECT 5.165 3.550 8.745 3.690 ;
    LAYER via ;
      RECT 0.545 1.455 0.695 1.605 ;
      RECT 0.875 1.455 1.025 1.605 ;
      RECT 9.555 1.455 9.705 1.605 ;
      RECT 9.885 1.455 10.035 1.605 ;
      RECT 2.395 2.475 2.545 2.625 ;
      RECT 2.725 2.475 2.875 2.625 ;
      RECT 7.705 2.475 7.855 2.625 ;
      RECT 8.035 2.475 8.185 2.625 ;
  END
END obpcell__ccal_xnor2_1

END LIBRARY
