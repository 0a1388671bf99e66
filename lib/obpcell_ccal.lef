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
  SIZE 4.140 BY 4.080 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 2.895 0.380 3.085 1.080 ;
        RECT 2.905 1.080 3.075 2.640 ;
        RECT 2.895 2.640 3.085 3.690 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 4.140 4.080 ;
    END
  END VPB
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.290 4.140 1.770 ;
    END
  END VPC
  PIN VPCB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.310 4.140 2.790 ;
    END
  END VPCB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.140 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.450 0.380 1.640 1.080 ;
      RECT 1.910 0.380 2.100 2.200 ;
      RECT 3.355 0.380 3.545 1.080 ;
      RECT 0.790 1.180 1.180 1.390 ;
      RECT 0.535 1.390 1.215 1.670 ;
      RECT 0.790 1.670 1.180 1.880 ;
      RECT 0.990 1.880 1.180 3.690 ;
      RECT 1.910 2.200 2.300 2.410 ;
      RECT 1.875 2.410 2.555 2.690 ;
      RECT 1.450 2.640 1.640 3.690 ;
      RECT 3.355 2.640 3.545 3.690 ;
      RECT 1.910 2.690 2.300 2.900 ;
    LAYER mcon ;
      RECT 1.460 0.460 1.630 0.630 ;
      RECT 3.365 0.460 3.535 0.630 ;
      RECT 1.460 0.830 1.630 1.000 ;
      RECT 3.365 0.830 3.535 1.000 ;
      RECT 0.605 1.445 0.775 1.615 ;
      RECT 0.975 1.445 1.145 1.615 ;
      RECT 1.945 2.465 2.115 2.635 ;
      RECT 2.315 2.465 2.485 2.635 ;
      RECT 1.460 2.710 1.630 2.880 ;
      RECT 3.365 2.710 3.535 2.880 ;
      RECT 1.460 3.080 1.630 3.250 ;
      RECT 3.365 3.080 3.535 3.250 ;
      RECT 1.460 3.450 1.630 3.620 ;
      RECT 3.365 3.450 3.535 3.620 ;
    LAYER met1 ;
      RECT 1.420 0.390 3.325 0.530 ;
      RECT 3.325 0.390 3.575 1.070 ;
      RECT 1.420 0.530 1.670 1.070 ;
      RECT 0.535 1.390 1.215 1.670 ;
      RECT 1.875 2.410 2.555 2.690 ;
      RECT 1.420 2.640 1.670 3.550 ;
      RECT 3.325 2.640 3.575 3.690 ;
      RECT 1.420 3.550 3.325 3.690 ;
    LAYER via ;
      RECT 0.635 1.455 0.785 1.605 ;
      RECT 0.965 1.455 1.115 1.605 ;
      RECT 1.975 2.475 2.125 2.625 ;
      RECT 2.305 2.475 2.455 2.625 ;
  END
END obpcell__ccal_inv_1

MACRO obpcell__ccal_buf_1
  CLASS CORE ;
  FOREIGN obpcell__ccal_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 4.080 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 4.275 0.380 4.465 1.080 ;
        RECT 4.285 1.080 4.455 2.640 ;
        RECT 4.275 2.640 4.465 3.690 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.820 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 7.820 4.080 ;
    END
  END VPB
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.290 7.820 1.770 ;
    END
  END VPC
  PIN VPCB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.310 7.820 2.790 ;
    END
  END VPCB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 7.820 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.450 0.380 1.640 1.080 ;
      RECT 1.910 0.380 2.100 2.200 ;
      RECT 2.895 0.380 3.085 3.690 ;
      RECT 3.355 0.380 3.545 1.080 ;
      RECT 4.735 0.380 4.925 1.080 ;
      RECT 5.760 0.380 5.950 2.200 ;
      RECT 6.220 0.380 6.410 1.080 ;
      RECT 0.790 1.180 1.180 1.390 ;
      RECT 6.680 1.180 7.070 1.390 ;
      RECT 0.535 1.390 1.215 1.670 ;
      RECT 6.645 1.390 7.325 1.670 ;
      RECT 4.735 1.435 4.925 2.210 ;
      RECT 0.790 1.670 1.180 1.880 ;
      RECT 6.680 1.670 7.070 1.880 ;
      RECT 0.990 1.880 1.180 3.690 ;
      RECT 6.680 1.880 6.870 3.690 ;
      RECT 1.910 2.200 2.300 2.410 ;
      RECT 5.560 2.200 5.950 2.410 ;
      RECT 1.875 2.410 2.555 2.690 ;
      RECT 5.305 2.410 5.985 2.690 ;
      RECT 1.450 2.640 1.640 3.690 ;
      RECT 3.355 2.640 3.545 3.690 ;
      RECT 4.735 2.640 4.925 3.690 ;
      RECT 6.220 2.640 6.410 3.690 ;
      RECT 1.910 2.690 2.300 2.900 ;
      RECT 5.560 2.690 5.950 2.900 ;
    LAYER mcon ;
      RECT 1.460 0.460 1.630 0.630 ;
      RECT 3.365 0.460 3.535 0.630 ;
      RECT 4.745 0.460 4.915 0.630 ;
      RECT 6.230 0.460 6.400 0.630 ;
      RECT 1.460 0.830 1.630 1.000 ;
      RECT 3.365 0.830 3.535 1.000 ;
      RECT 4.745 0.830 4.915 1.000 ;
      RECT 6.230 0.830 6.400 1.000 ;
      RECT 0.605 1.445 0.775 1.615 ;
      RECT 0.975 1.445 1.145 1.615 ;
      RECT 2.905 1.445 3.075 1.615 ;
      RECT 4.745 1.445 4.915 1.615 ;
      RECT 6.715 1.445 6.885 1.615 ;
      RECT 7.085 1.445 7.255 1.615 ;
      RECT 1.945 2.465 2.115 2.635 ;
      RECT 2.315 2.465 2.485 2.635 ;
      RECT 5.375 2.465 5.545 2.635 ;
      RECT 5.745 2.465 5.915 2.635 ;
      RECT 1.460 2.710 1.630 2.880 ;
      RECT 3.365 2.710 3.535 2.880 ;
      RECT 4.745 2.710 4.915 2.880 ;
      RECT 6.230 2.710 6.400 2.880 ;
      RECT 1.460 3.080 1.630 3.250 ;
      RECT 3.365 3.080 3.535 3.250 ;
      RECT 4.745 3.080 4.915 3.250 ;
      RECT 6.230 3.080 6.400 3.250 ;
      RECT 1.460 3.450 1.630 3.620 ;
      RECT 3.365 3.450 3.535 3.620 ;
      RECT 4.745 3.450 4.915 3.620 ;
      RECT 6.230 3.450 6.400 3.620 ;
    LAYER met1 ;
      RECT 1.420 0.390 3.325 0.530 ;
      RECT 3.325 0.390 3.575 1.070 ;
      RECT 4.705 0.390 6.190 0.530 ;
      RECT 6.190 0.390 6.440 1.070 ;
      RECT 1.420 0.530 1.670 1.070 ;
      RECT 4.705 0.530 4.955 1.070 ;
      RECT 0.535 1.390 1.215 1.670 ;
      RECT 6.645 1.390 7.325 1.670 ;
      RECT 2.835 1.405 3.145 1.460 ;
      RECT 4.675 1.405 4.985 1.655 ;
      RECT 2.835 1.460 4.675 1.600 ;
      RECT 2.835 1.600 3.145 1.655 ;
      RECT 1.875 2.410 2.555 2.690 ;
      RECT 5.305 2.410 5.985 2.690 ;
      RECT 1.420 2.640 1.670 3.550 ;
      RECT 3.325 2.640 3.575 3.690 ;
      RECT 4.705 2.640 4.955 3.550 ;
      RECT 6.190 2.640 6.440 3.550 ;
      RECT 1.420 3.550 3.325 3.690 ;
      RECT 4.705 3.550 6.440 3.690 ;
    LAYER via ;
      RECT 0.635 1.455 0.785 1.605 ;
      RECT 0.965 1.455 1.115 1.605 ;
      RECT 6.745 1.455 6.895 1.605 ;
      RECT 7.075 1.455 7.225 1.605 ;
      RECT 1.975 2.475 2.125 2.625 ;
      RECT 2.305 2.475 2.455 2.625 ;
      RECT 5.405 2.475 5.555 2.625 ;
      RECT 5.735 2.475 5.885 2.625 ;
  END
END obpcell__ccal_buf_1

MACRO obpcell__ccal_nand2_1
  CLASS CORE ;
  FOREIGN obpcell__ccal_nand2_1 ;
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
        RECT 2.895 1.445 3.085 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 3.815 1.445 4.005 2.295 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 2.895 0.380 3.085 1.080 ;
        RECT 3.085 0.910 3.535 1.080 ;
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
      RECT 1.410 0.380 1.600 1.080 ;
      RECT 1.870 0.380 2.060 2.200 ;
      RECT 3.815 0.380 4.005 1.080 ;
      RECT 0.750 1.180 1.140 1.390 ;
      RECT 0.495 1.390 1.175 1.670 ;
      RECT 0.750 1.670 1.140 1.880 ;
      RECT 0.950 1.880 1.140 3.690 ;
      RECT 1.870 2.200 2.260 2.410 ;
      RECT 1.835 2.410 2.515 2.690 ;
      RECT 1.410 2.640 1.600 3.690 ;
      RECT 2.895 2.640 3.085 3.690 ;
      RECT 3.815 2.640 4.005 3.690 ;
      RECT 1.870 2.690 2.260 2.900 ;
    LAYER mcon ;
      RECT 1.420 0.460 1.590 0.630 ;
      RECT 3.825 0.460 3.995 0.630 ;
      RECT 1.420 0.830 1.590 1.000 ;
      RECT 3.825 0.830 3.995 1.000 ;
      RECT 0.565 1.445 0.735 1.615 ;
      RECT 0.935 1.445 1.105 1.615 ;
      RECT 1.905 2.465 2.075 2.635 ;
      RECT 2.275 2.465 2.445 2.635 ;
      RECT 1.420 2.710 1.590 2.880 ;
      RECT 2.905 2.710 3.075 2.880 ;
      RECT 3.825 2.710 3.995 2.880 ;
      RECT 1.420 3.080 1.590 3.250 ;
      RECT 2.905 3.080 3.075 3.250 ;
      RECT 3.825 3.080 3.995 3.250 ;
      RECT 1.420 3.450 1.590 3.620 ;
      RECT 2.905 3.450 3.075 3.620 ;
      RECT 3.825 3.450 3.995 3.620 ;
    LAYER met1 ;
      RECT 1.380 0.390 3.785 0.530 ;
      RECT 3.785 0.390 4.035 1.070 ;
      RECT 1.380 0.530 1.630 1.070 ;
      RECT 0.495 1.390 1.175 1.670 ;
      RECT 1.835 2.410 2.515 2.690 ;
      RECT 1.380 2.640 1.630 3.550 ;
      RECT 2.865 2.640 3.115 3.550 ;
      RECT 3.785 2.640 4.035 3.690 ;
      RECT 1.380 3.550 3.785 3.690 ;
    LAYER via ;
      RECT 0.595 1.455 0.745 1.605 ;
      RECT 0.925 1.455 1.075 1.605 ;
      RECT 1.935 2.475 2.085 2.625 ;
      RECT 2.265 2.475 2.415 2.625 ;
  END
END obpcell__ccal_nand2_1

MACRO obpcell__ccal_nor2_1
  CLASS CORE ;
  FOREIGN obpcell__ccal_nor2_1 ;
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
        RECT 2.895 1.445 3.085 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 3.815 1.445 4.005 2.295 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 3.355 0.380 3.545 1.080 ;
        RECT 3.365 1.080 3.535 2.640 ;
        RECT 2.895 2.640 3.085 3.690 ;
        RECT 3.085 2.640 3.535 2.810 ;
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
      RECT 1.410 0.380 1.600 1.080 ;
      RECT 1.870 0.380 2.060 2.200 ;
      RECT 2.895 0.380 3.085 1.080 ;
      RECT 3.815 0.380 4.005 1.080 ;
      RECT 0.750 1.180 1.140 1.390 ;
      RECT 0.495 1.390 1.175 1.670 ;
      RECT 0.750 1.670 1.140 1.880 ;
      RECT 0.950 1.880 1.140 3.690 ;
      RECT 1.870 2.200 2.260 2.410 ;
      RECT 1.835 2.410 2.515 2.690 ;
      RECT 1.410 2.640 1.600 3.690 ;
      RECT 3.815 2.640 4.005 3.690 ;
      RECT 1.870 2.690 2.260 2.900 ;
    LAYER mcon ;
      RECT 1.420 0.460 1.590 0.630 ;
      RECT 2.905 0.460 3.075 0.630 ;
      RECT 3.825 0.460 3.995 0.630 ;
      RECT 1.420 0.830 1.590 1.000 ;
      RECT 2.905 0.830 3.075 1.000 ;
      RECT 3.825 0.830 3.995 1.000 ;
      RECT 0.565 1.445 0.735 1.615 ;
      RECT 0.935 1.445 1.105 1.615 ;
      RECT 1.905 2.465 2.075 2.635 ;
      RECT 2.275 2.465 2.445 2.635 ;
      RECT 1.420 2.710 1.590 2.880 ;
      RECT 3.825 2.710 3.995 2.880 ;
      RECT 1.420 3.080 1.590 3.250 ;
      RECT 3.825 3.080 3.995 3.250 ;
      RECT 1.420 3.450 1.590 3.620 ;
      RECT 3.825 3.450 3.995 3.620 ;
    LAYER met1 ;
      RECT 1.380 0.390 3.785 0.530 ;
      RECT 3.785 0.390 4.035 1.070 ;
      RECT 1.380 0.530 1.630 1.070 ;
      RECT 2.865 0.530 3.115 1.070 ;
      RECT 0.495 1.390 1.175 1.670 ;
      RECT 1.835 2.410 2.515 2.690 ;
      RECT 1.380 2.640 1.630 3.550 ;
      RECT 3.785 2.640 4.035 3.690 ;
      RECT 1.380 3.550 3.785 3.690 ;
    LAYER via ;
      RECT 0.595 1.455 0.745 1.605 ;
      RECT 0.925 1.455 1.075 1.605 ;
      RECT 1.935 2.475 2.085 2.625 ;
      RECT 2.265 2.475 2.415 2.625 ;
  END
END obpcell__ccal_nor2_1

MACRO obpcell__ccal_xor2_1
  CLASS CORE ;
  FOREIGN obpcell__ccal_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 2.895 1.095 3.085 2.975 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 3.815 1.105 4.005 2.985 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.453600 ;
    PORT
      LAYER li1 ;
        RECT 6.115 0.380 6.305 0.730 ;
        RECT 5.205 0.560 6.115 0.730 ;
        RECT 5.205 0.730 5.375 3.200 ;
        RECT 5.195 3.200 5.385 3.550 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 9.660 4.080 ;
    END
  END VPB
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.290 9.660 1.770 ;
    END
  END VPC
  PIN VPCB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.310 9.660 2.790 ;
    END
  END VPCB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 9.660 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.410 0.380 1.600 0.730 ;
      RECT 1.870 0.380 2.060 2.200 ;
      RECT 2.895 0.380 3.085 0.730 ;
      RECT 3.355 0.380 3.545 3.480 ;
      RECT 3.815 0.380 4.005 0.730 ;
      RECT 4.735 0.380 4.925 0.730 ;
      RECT 6.575 0.380 6.765 0.730 ;
      RECT 7.600 0.380 7.790 2.200 ;
      RECT 8.060 0.380 8.250 0.730 ;
      RECT 5.655 1.095 5.845 2.305 ;
      RECT 0.750 1.180 1.140 1.390 ;
      RECT 8.520 1.180 8.910 1.390 ;
      RECT 0.495 1.390 1.175 1.670 ;
      RECT 8.485 1.390 9.165 1.670 ;
      RECT 4.735 1.605 4.925 2.985 ;
      RECT 6.575 1.605 6.765 2.640 ;
      RECT 0.750 1.670 1.140 1.880 ;
      RECT 8.520 1.670 8.910 1.880 ;
      RECT 0.950 1.880 1.140 3.660 ;
      RECT 8.520 1.880 8.710 3.660 ;
      RECT 1.870 2.200 2.260 2.410 ;
      RECT 7.400 2.200 7.790 2.410 ;
      RECT 1.835 2.410 2.515 2.690 ;
      RECT 7.145 2.410 7.825 2.690 ;
      RECT 1.870 2.690 2.260 2.900 ;
      RECT 7.400 2.690 7.790 2.900 ;
      RECT 4.735 3.200 4.925 3.730 ;
      RECT 5.655 3.200 5.845 3.550 ;
      RECT 6.115 3.200 6.305 3.900 ;
      RECT 6.575 3.200 6.765 3.550 ;
      RECT 1.410 3.310 1.600 3.660 ;
      RECT 2.895 3.310 3.085 3.660 ;
      RECT 3.085 3.310 3.355 3.480 ;
      RECT 3.815 3.310 4.005 3.660 ;
      RECT 8.060 3.310 8.250 3.660 ;
      RECT 4.735 3.730 6.115 3.900 ;
    LAYER mcon ;
      RECT 1.420 0.470 1.590 0.640 ;
      RECT 2.905 0.470 3.075 0.640 ;
      RECT 3.825 0.470 3.995 0.640 ;
      RECT 4.745 0.470 4.915 0.640 ;
      RECT 6.585 0.470 6.755 0.640 ;
      RECT 8.070 0.470 8.240 0.640 ;
      RECT 2.905 1.105 3.075 1.275 ;
      RECT 5.665 1.105 5.835 1.275 ;
      RECT 0.565 1.445 0.735 1.615 ;
      RECT 0.935 1.445 1.105 1.615 ;
      RECT 8.555 1.445 8.725 1.615 ;
      RECT 8.925 1.445 9.095 1.615 ;
      RECT 3.365 2.460 3.535 2.630 ;
      RECT 6.585 2.460 6.755 2.630 ;
      RECT 1.905 2.465 2.075 2.635 ;
      RECT 2.275 2.465 2.445 2.635 ;
      RECT 7.215 2.465 7.385 2.635 ;
      RECT 7.585 2.465 7.755 2.635 ;
      RECT 3.825 2.805 3.995 2.975 ;
      RECT 4.745 2.805 4.915 2.975 ;
      RECT 6.585 3.290 6.755 3.460 ;
      RECT 1.420 3.400 1.590 3.570 ;
      RECT 3.825 3.400 3.995 3.570 ;
      RECT 8.070 3.400 8.240 3.570 ;
    LAYER met1 ;
      RECT 1.380 0.390 3.785 0.530 ;
      RECT 3.785 0.390 4.035 0.725 ;
      RECT 4.705 0.390 8.030 0.530 ;
      RECT 8.030 0.390 8.280 0.725 ;
      RECT 1.380 0.530 1.630 0.725 ;
      RECT 2.865 0.530 3.115 0.725 ;
      RECT 4.705 0.530 4.955 0.725 ;
      RECT 6.545 0.530 6.795 0.725 ;
      RECT 2.835 1.065 3.145 1.120 ;
      RECT 5.595 1.065 5.905 1.315 ;
      RECT 2.835 1.120 5.595 1.260 ;
      RECT 2.835 1.260 3.145 1.315 ;
      RECT 0.495 1.390 1.175 1.670 ;
      RECT 8.485 1.390 9.165 1.670 ;
      RECT 1.835 2.410 2.515 2.690 ;
      RECT 7.145 2.410 7.825 2.690 ;
      RECT 3.295 2.420 3.605 2.475 ;
      RECT 6.515 2.420 6.825 2.670 ;
      RECT 3.295 2.475 6.515 2.615 ;
      RECT 3.295 2.615 3.605 2.670 ;
      RECT 3.755 2.765 4.065 2.820 ;
      RECT 4.675 2.765 4.985 3.015 ;
      RECT 3.755 2.820 4.675 2.960 ;
      RECT 3.755 2.960 4.065 3.015 ;
      RECT 6.545 3.205 6.795 3.550 ;
      RECT 1.380 3.315 1.630 3.550 ;
      RECT 3.785 3.315 4.035 3.690 ;
      RECT 8.030 3.315 8.280 3.690 ;
      RECT 1.380 3.550 3.785 3.690 ;
      RECT 6.545 3.550 8.030 3.690 ;
    LAYER via ;
      RECT 0.595 1.455 0.745 1.605 ;
      RECT 0.925 1.455 1.075 1.605 ;
      RECT 8.585 1.455 8.735 1.605 ;
      RECT 8.915 1.455 9.065 1.605 ;
      RECT 1.935 2.475 2.085 2.625 ;
      RECT 2.265 2.475 2.415 2.625 ;
      RECT 7.245 2.475 7.395 2.625 ;
      RECT 7.575 2.475 7.725 2.625 ;
  END
END obpcell__ccal_xor2_1

MACRO obpcell__ccal_xnor2_1
  CLASS CORE ;
  FOREIGN obpcell__ccal_xnor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 4.080 ;
  SYMMETRY X Y ;
  SITE obpcell_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 2.895 1.095 3.085 2.975 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 3.815 1.105 4.005 2.985 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.453600 ;
    PORT
      LAYER li1 ;
        RECT 5.195 0.530 5.385 0.880 ;
        RECT 5.205 0.880 5.375 3.310 ;
        RECT 5.205 3.310 6.115 3.480 ;
        RECT 6.115 3.310 6.305 3.660 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 9.660 4.080 ;
    END
  END VPB
  PIN VPC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.290 9.660 1.770 ;
    END
  END VPC
  PIN VPCB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.310 9.660 2.790 ;
    END
  END VPCB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 9.660 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 4.735 0.180 6.115 0.350 ;
      RECT 6.115 0.180 6.305 0.880 ;
      RECT 4.735 0.350 4.925 0.880 ;
      RECT 1.410 0.380 1.600 0.730 ;
      RECT 1.870 0.380 2.060 2.200 ;
      RECT 2.895 0.380 3.085 0.730 ;
      RECT 3.815 0.380 4.005 0.730 ;
      RECT 7.600 0.380 7.790 2.200 ;
      RECT 8.060 0.380 8.250 0.730 ;
      RECT 5.655 0.530 5.845 0.880 ;
      RECT 6.575 0.530 6.765 0.880 ;
      RECT 3.085 0.560 3.355 0.730 ;
      RECT 3.355 0.560 3.545 3.660 ;
      RECT 5.655 1.095 5.845 2.435 ;
      RECT 0.750 1.180 1.140 1.390 ;
      RECT 8.520 1.180 8.910 1.390 ;
      RECT 0.495 1.390 1.175 1.670 ;
      RECT 8.485 1.390 9.165 1.670 ;
      RECT 0.750 1.670 1.140 1.880 ;
      RECT 8.520 1.670 8.910 1.880 ;
      RECT 4.735 1.735 4.925 2.985 ;
      RECT 6.575 1.735 6.765 2.640 ;
      RECT 0.950 1.880 1.140 3.660 ;
      RECT 8.520 1.880 8.710 3.660 ;
      RECT 1.870 2.200 2.260 2.410 ;
      RECT 7.400 2.200 7.790 2.410 ;
      RECT 1.835 2.410 2.515 2.690 ;
      RECT 7.145 2.410 7.825 2.690 ;
      RECT 1.870 2.690 2.260 2.900 ;
      RECT 7.400 2.690 7.790 2.900 ;
      RECT 1.410 3.310 1.600 3.660 ;
      RECT 2.895 3.310 3.085 3.660 ;
      RECT 3.815 3.310 4.005 3.660 ;
      RECT 4.735 3.310 4.925 3.660 ;
      RECT 6.575 3.310 6.765 3.660 ;
      RECT 8.060 3.310 8.250 3.660 ;
    LAYER mcon ;
      RECT 1.420 0.470 1.590 0.640 ;
      RECT 3.825 0.470 3.995 0.640 ;
      RECT 8.070 0.470 8.240 0.640 ;
      RECT 6.585 0.620 6.755 0.790 ;
      RECT 2.905 1.105 3.075 1.275 ;
      RECT 5.665 1.105 5.835 1.275 ;
      RECT 0.565 1.445 0.735 1.615 ;
      RECT 0.935 1.445 1.105 1.615 ;
      RECT 8.555 1.445 8.725 1.615 ;
      RECT 8.925 1.445 9.095 1.615 ;
      RECT 3.365 2.460 3.535 2.630 ;
      RECT 6.585 2.460 6.755 2.630 ;
      RECT 1.905 2.465 2.075 2.635 ;
      RECT 2.275 2.465 2.445 2.635 ;
      RECT 7.215 2.465 7.385 2.635 ;
      RECT 7.585 2.465 7.755 2.635 ;
      RECT 3.825 2.805 3.995 2.975 ;
      RECT 4.745 2.805 4.915 2.975 ;
      RECT 1.420 3.400 1.590 3.570 ;
      RECT 2.905 3.400 3.075 3.570 ;
      RECT 3.825 3.400 3.995 3.570 ;
      RECT 4.745 3.400 4.915 3.570 ;
      RECT 6.585 3.400 6.755 3.570 ;
      RECT 8.070 3.400 8.240 3.570 ;
    LAYER met1 ;
      RECT 1.380 0.390 3.785 0.530 ;
      RECT 3.785 0.390 4.035 0.725 ;
      RECT 6.545 0.390 8.030 0.530 ;
      RECT 8.030 0.390 8.280 0.725 ;
      RECT 1.380 0.530 1.630 0.725 ;
      RECT 6.545 0.530 6.795 0.875 ;
      RECT 2.835 1.065 3.145 1.120 ;
      RECT 5.595 1.065 5.905 1.315 ;
      RECT 2.835 1.120 5.595 1.260 ;
      RECT 2.835 1.260 3.145 1.315 ;
      RECT 0.495 1.390 1.175 1.670 ;
      RECT 8.485 1.390 9.165 1.670 ;
      RECT 1.835 2.410 2.515 2.690 ;
      RECT 7.145 2.410 7.825 2.690 ;
      RECT 3.295 2.420 3.605 2.475 ;
      RECT 6.515 2.420 6.825 2.670 ;
      RECT 3.295 2.475 6.515 2.615 ;
      RECT 3.295 2.615 3.605 2.670 ;
      RECT 3.755 2.765 4.065 2.820 ;
      RECT 4.675 2.765 4.985 3.015 ;
      RECT 3.755 2.820 4.675 2.960 ;
      RECT 3.755 2.960 4.065 3.015 ;
      RECT 1.380 3.315 1.630 3.550 ;
      RECT 2.865 3.315 3.115 3.550 ;
      RECT 3.785 3.315 4.035 3.690 ;
      RECT 4.705 3.315 4.955 3.550 ;
      RECT 6.545 3.315 6.795 3.550 ;
      RECT 8.030 3.315 8.280 3.690 ;
      RECT 1.380 3.550 3.785 3.690 ;
      RECT 4.705 3.550 8.030 3.690 ;
    LAYER via ;
      RECT 0.595 1.455 0.745 1.605 ;
      RECT 0.925 1.455 1.075 1.605 ;
      RECT 8.585 1.455 8.735 1.605 ;
      RECT 8.915 1.455 9.065 1.605 ;
      RECT 1.935 2.475 2.085 2.625 ;
      RECT 2.265 2.475 2.415 2.625 ;
      RECT 7.245 2.475 7.395 2.625 ;
      RECT 7.575 2.475 7.725 2.625 ;
  END
END obpcell__ccal_xnor2_1

END LIBRARY
