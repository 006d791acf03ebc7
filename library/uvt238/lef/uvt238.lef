VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE uvt238site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END uvt238site

MACRO uvt238__tap
  CLASS CORE WELLTAP ;
  FOREIGN uvt238__tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.460 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 2.295 0.460 2.465 ;
      RECT 0.145 0.085 0.315 0.805 ;
      RECT 0.145 1.560 0.315 2.295 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
  END
END uvt238__tap

MACRO uvt238__tiehi
  CLASS CORE TIEHIGH ;
  FOREIGN uvt238__tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.575 0.925 2.085 ;
        RECT 1.595 1.575 1.925 2.085 ;
      LAYER met1 ;
        RECT 0.615 1.545 0.905 1.590 ;
        RECT 0.615 1.590 1.615 1.730 ;
        RECT 0.615 1.730 0.905 1.775 ;
        RECT 1.615 1.545 1.905 1.775 ;
    END
  END HI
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
        RECT 0.000 0.000 2.300 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 2.490 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.295 2.300 2.465 ;
      RECT 0.095 0.295 0.425 0.465 ;
      RECT 0.095 1.575 0.425 2.085 ;
      RECT 0.175 0.085 0.345 0.295 ;
      RECT 0.175 2.085 0.345 2.295 ;
      RECT 0.345 1.075 1.675 1.245 ;
      RECT 0.595 0.295 0.925 0.465 ;
      RECT 0.675 0.465 0.845 1.075 ;
      RECT 1.095 1.575 1.425 2.085 ;
      RECT 1.175 2.085 1.345 2.295 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 0.675 1.575 0.845 1.745 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.525 2.295 1.695 2.465 ;
      RECT 1.675 1.575 1.845 1.745 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 1.985 2.295 2.155 2.465 ;
  END
END uvt238__tiehi

MACRO uvt238__tielo
  CLASS CORE TIELOW ;
  FOREIGN uvt238__tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.595 0.295 0.925 0.805 ;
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
        RECT 0.000 0.000 1.380 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 1.570 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.295 1.380 2.465 ;
      RECT 0.095 0.295 0.425 0.805 ;
      RECT 0.095 1.915 0.425 2.085 ;
      RECT 0.175 0.085 0.345 0.295 ;
      RECT 0.175 2.085 0.345 2.295 ;
      RECT 0.345 1.075 0.845 1.245 ;
      RECT 0.595 1.915 0.925 2.085 ;
      RECT 0.675 1.245 0.845 1.915 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
  END
END uvt238__tielo

MACRO uvt238__fill_1
  CLASS CORE SPACER ;
  FOREIGN uvt238__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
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
        RECT 0.000 0.000 0.460 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 0.650 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.460 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 2.295 0.460 2.465 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
  END
END uvt238__fill_1

MACRO uvt238__fill_2
  CLASS CORE SPACER ;
  FOREIGN uvt238__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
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
        RECT 0.000 0.000 0.920 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 1.110 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.920 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.920 0.085 ;
      RECT 0.000 2.295 0.920 2.465 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
  END
END uvt238__fill_2

MACRO uvt238__fill_4
  CLASS CORE SPACER ;
  FOREIGN uvt238__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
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
        RECT 0.000 0.000 1.840 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 2.030 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 2.295 1.840 2.465 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.525 2.295 1.695 2.465 ;
  END
END uvt238__fill_4

MACRO uvt238__decap_3
  CLASS CORE SPACER ;
  FOREIGN uvt238__decap_3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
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
        RECT 0.000 0.000 1.380 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 1.570 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.295 1.380 2.465 ;
      RECT 0.095 0.295 0.425 0.805 ;
      RECT 0.175 0.085 0.345 0.295 ;
      RECT 0.525 1.075 0.855 1.245 ;
      RECT 0.605 1.245 0.775 2.295 ;
      RECT 0.955 0.295 1.285 0.805 ;
      RECT 1.035 0.085 1.205 0.295 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
  END
END uvt238__decap_3

MACRO uvt238__decap_4
  CLASS CORE SPACER ;
  FOREIGN uvt238__decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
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
        RECT 0.000 0.000 1.840 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 2.030 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 2.295 1.840 2.465 ;
      RECT 0.095 0.295 0.425 0.805 ;
      RECT 0.175 0.085 0.345 0.295 ;
      RECT 0.755 1.075 1.085 1.245 ;
      RECT 0.835 1.245 1.005 2.295 ;
      RECT 1.415 0.295 1.745 0.805 ;
      RECT 1.495 0.085 1.665 0.295 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.525 2.295 1.695 2.465 ;
  END
END uvt238__decap_4

MACRO uvt238__inv_2
  CLASS CORE ;
  FOREIGN uvt238__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.310 1.075 1.205 1.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.295 0.425 0.805 ;
        RECT 0.525 1.575 0.855 2.085 ;
        RECT 0.955 0.295 1.285 0.805 ;
        RECT 1.285 0.635 1.635 0.805 ;
        RECT 1.385 1.575 1.715 2.085 ;
        RECT 1.465 0.805 1.635 1.575 ;
      LAYER met1 ;
        RECT 0.115 0.605 0.405 0.650 ;
        RECT 0.115 0.650 0.975 0.790 ;
        RECT 0.115 0.790 0.405 0.835 ;
        RECT 0.545 1.545 0.835 1.775 ;
        RECT 0.620 0.790 0.760 1.545 ;
        RECT 0.975 0.605 1.265 0.835 ;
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
        RECT 0.000 0.000 1.840 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 2.030 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 2.295 1.840 2.465 ;
      RECT 0.175 1.495 0.345 2.295 ;
      RECT 0.605 0.085 0.775 0.885 ;
      RECT 1.035 1.495 1.205 2.295 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.175 0.635 0.345 0.805 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 1.575 0.775 1.745 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.035 0.635 1.205 0.805 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.525 2.295 1.695 2.465 ;
  END
END uvt238__inv_2

MACRO uvt238__inv_4
  CLASS CORE ;
  FOREIGN uvt238__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.310 1.075 0.775 1.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.295 0.425 0.805 ;
        RECT 0.095 1.575 0.425 2.085 ;
        RECT 0.955 0.295 1.285 0.805 ;
        RECT 0.955 1.575 1.285 2.085 ;
        RECT 1.035 0.805 1.205 1.075 ;
        RECT 1.035 1.075 2.755 1.245 ;
        RECT 1.035 1.245 1.205 1.575 ;
        RECT 1.815 0.295 2.145 0.805 ;
        RECT 1.815 1.575 2.145 2.085 ;
        RECT 1.895 0.805 2.065 1.075 ;
        RECT 1.895 1.245 2.065 1.575 ;
        RECT 2.675 1.575 3.005 2.085 ;
        RECT 2.755 1.075 2.925 1.575 ;
      LAYER met1 ;
        RECT 0.115 0.605 0.405 0.650 ;
        RECT 0.115 0.650 0.975 0.790 ;
        RECT 0.115 0.790 0.405 0.835 ;
        RECT 0.115 1.545 0.405 1.775 ;
        RECT 0.190 0.835 0.330 1.545 ;
        RECT 0.975 0.605 1.265 0.835 ;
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
        RECT 0.000 0.000 3.220 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 3.410 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.220 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 2.295 3.220 2.465 ;
      RECT 0.605 0.085 0.775 0.885 ;
      RECT 0.605 1.495 0.775 2.295 ;
      RECT 1.465 0.085 1.635 0.885 ;
      RECT 1.465 1.495 1.635 2.295 ;
      RECT 2.325 1.495 2.495 2.295 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.175 0.635 0.345 0.805 ;
      RECT 0.175 1.575 0.345 1.745 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.035 0.635 1.205 0.805 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.525 2.295 1.695 2.465 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 1.985 2.295 2.155 2.465 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 2.445 2.295 2.615 2.465 ;
      RECT 2.905 -0.085 3.075 0.085 ;
      RECT 2.905 2.295 3.075 2.465 ;
  END
END uvt238__inv_4

MACRO uvt238__buf_2
  CLASS CORE ;
  FOREIGN uvt238__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 1.075 0.675 1.245 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.345 0.295 1.675 0.805 ;
        RECT 1.775 1.575 2.105 2.085 ;
        RECT 2.205 0.295 2.535 0.805 ;
        RECT 2.535 0.635 2.885 0.805 ;
        RECT 2.635 1.575 2.965 2.085 ;
        RECT 2.715 0.805 2.885 1.575 ;
      LAYER met1 ;
        RECT 1.365 0.605 1.655 0.650 ;
        RECT 1.365 0.650 2.225 0.790 ;
        RECT 1.365 0.790 1.655 0.835 ;
        RECT 1.795 1.545 2.085 1.775 ;
        RECT 1.870 0.790 2.010 1.545 ;
        RECT 2.225 0.605 2.515 0.835 ;
    END
  END X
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
        RECT 0.000 0.000 3.220 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 3.410 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.220 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 2.295 3.220 2.465 ;
      RECT 0.095 0.295 0.425 0.465 ;
      RECT 0.095 1.575 0.425 2.085 ;
      RECT 0.175 0.085 0.345 0.295 ;
      RECT 0.175 2.085 0.345 2.295 ;
      RECT 0.595 0.295 0.925 0.465 ;
      RECT 0.595 1.575 0.925 2.085 ;
      RECT 0.675 0.465 0.925 0.805 ;
      RECT 0.925 0.635 1.095 1.745 ;
      RECT 1.095 1.075 1.890 1.245 ;
      RECT 1.425 1.495 1.595 2.295 ;
      RECT 1.855 0.085 2.025 0.885 ;
      RECT 2.285 1.495 2.455 2.295 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.425 0.635 1.595 0.805 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.525 2.295 1.695 2.465 ;
      RECT 1.855 1.575 2.025 1.745 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 1.985 2.295 2.155 2.465 ;
      RECT 2.285 0.635 2.455 0.805 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 2.445 2.295 2.615 2.465 ;
      RECT 2.905 -0.085 3.075 0.085 ;
      RECT 2.905 2.295 3.075 2.465 ;
  END
END uvt238__buf_2

MACRO uvt238__buf_4
  CLASS CORE ;
  FOREIGN uvt238__buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.310 1.075 0.640 1.245 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.705 0.295 2.035 0.805 ;
        RECT 1.705 1.575 2.035 2.085 ;
        RECT 2.565 0.295 2.895 0.805 ;
        RECT 2.565 1.575 2.895 2.085 ;
        RECT 2.645 0.805 2.815 1.075 ;
        RECT 2.645 1.075 4.365 1.245 ;
        RECT 2.645 1.245 2.815 1.575 ;
        RECT 3.425 0.295 3.755 0.805 ;
        RECT 3.425 1.575 3.755 2.085 ;
        RECT 3.505 0.805 3.675 1.075 ;
        RECT 3.505 1.245 3.675 1.575 ;
        RECT 4.285 1.575 4.615 2.085 ;
        RECT 4.365 1.075 4.535 1.575 ;
      LAYER met1 ;
        RECT 1.725 0.605 2.015 0.650 ;
        RECT 1.725 0.650 2.585 0.790 ;
        RECT 1.725 0.790 2.015 0.835 ;
        RECT 1.725 1.545 2.015 1.775 ;
        RECT 1.800 0.835 1.940 1.545 ;
        RECT 2.585 0.605 2.875 0.835 ;
    END
  END X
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
        RECT 0.000 0.000 5.060 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 5.250 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 5.060 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.060 0.085 ;
      RECT 0.000 2.295 5.060 2.465 ;
      RECT 0.095 1.915 0.425 2.085 ;
      RECT 0.175 0.085 0.345 0.885 ;
      RECT 0.175 1.575 0.345 1.915 ;
      RECT 0.525 0.295 0.855 0.635 ;
      RECT 0.525 0.635 0.990 0.805 ;
      RECT 0.605 1.835 0.775 2.295 ;
      RECT 0.820 0.805 0.990 1.245 ;
      RECT 0.955 1.915 1.285 2.085 ;
      RECT 0.990 1.075 2.250 1.245 ;
      RECT 1.035 1.245 1.205 1.915 ;
      RECT 2.215 0.085 2.385 0.885 ;
      RECT 2.215 1.495 2.385 2.295 ;
      RECT 3.075 0.085 3.245 0.885 ;
      RECT 3.075 1.495 3.245 2.295 ;
      RECT 3.935 1.495 4.105 2.295 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.175 1.575 0.345 1.745 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.035 1.575 1.205 1.745 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.525 2.295 1.695 2.465 ;
      RECT 1.785 0.635 1.955 0.805 ;
      RECT 1.785 1.575 1.955 1.745 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 1.985 2.295 2.155 2.465 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 2.445 2.295 2.615 2.465 ;
      RECT 2.645 0.635 2.815 0.805 ;
      RECT 2.905 -0.085 3.075 0.085 ;
      RECT 2.905 2.295 3.075 2.465 ;
      RECT 3.365 -0.085 3.535 0.085 ;
      RECT 3.365 2.295 3.535 2.465 ;
      RECT 3.825 -0.085 3.995 0.085 ;
      RECT 3.825 2.295 3.995 2.465 ;
      RECT 4.285 -0.085 4.455 0.085 ;
      RECT 4.285 2.295 4.455 2.465 ;
      RECT 4.745 -0.085 4.915 0.085 ;
      RECT 4.745 2.295 4.915 2.465 ;
    LAYER met1 ;
      RECT 0.115 1.545 0.405 1.590 ;
      RECT 0.115 1.590 0.975 1.730 ;
      RECT 0.115 1.730 0.405 1.775 ;
      RECT 0.975 1.545 1.265 1.775 ;
  END
END uvt238__buf_4

MACRO uvt238__inv_1
  CLASS CORE ;
  FOREIGN uvt238__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.310 1.075 0.640 1.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 1.915 0.425 2.085 ;
        RECT 0.175 1.575 0.345 1.915 ;
        RECT 0.525 0.295 0.855 0.805 ;
        RECT 0.855 0.635 1.205 0.805 ;
        RECT 0.955 1.915 1.285 2.085 ;
        RECT 1.035 0.805 1.205 1.915 ;
      LAYER met1 ;
        RECT 0.115 1.545 0.405 1.590 ;
        RECT 0.115 1.590 0.975 1.730 ;
        RECT 0.115 1.730 0.405 1.775 ;
        RECT 0.975 1.545 1.265 1.775 ;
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
        RECT 0.000 0.000 1.380 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 1.570 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.295 1.380 2.465 ;
      RECT 0.175 0.085 0.345 0.885 ;
      RECT 0.605 1.835 0.775 2.295 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.175 1.575 0.345 1.745 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.035 1.575 1.205 1.745 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
  END
END uvt238__inv_1

MACRO uvt238__aoi21_1
  CLASS CORE ;
  FOREIGN uvt238__aoi21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.170 1.075 1.500 1.245 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.310 1.075 0.640 1.245 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.030 1.075 2.360 1.245 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.385 0.635 2.610 0.805 ;
        RECT 2.315 1.915 2.645 2.085 ;
        RECT 2.395 1.575 2.780 1.745 ;
        RECT 2.395 1.745 2.645 1.915 ;
        RECT 2.610 0.635 2.780 1.575 ;
    END
  END Y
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
        RECT 0.000 0.000 3.680 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 3.870 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.680 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 2.295 3.680 2.465 ;
      RECT 0.095 1.915 0.425 2.085 ;
      RECT 0.175 0.085 0.345 0.545 ;
      RECT 0.175 1.575 0.345 1.915 ;
      RECT 0.605 1.835 0.775 2.295 ;
      RECT 0.955 1.915 1.285 2.085 ;
      RECT 1.035 1.575 1.205 1.915 ;
      RECT 1.465 1.835 1.635 2.295 ;
      RECT 1.815 1.915 2.145 2.085 ;
      RECT 1.895 1.575 2.065 1.915 ;
      RECT 2.315 0.295 2.645 0.465 ;
      RECT 2.395 0.085 2.565 0.295 ;
      RECT 2.815 1.915 3.315 2.085 ;
      RECT 3.145 1.575 3.315 1.915 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.175 1.575 0.345 1.745 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.035 1.575 1.205 1.745 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.525 2.295 1.695 2.465 ;
      RECT 1.895 1.575 2.065 1.745 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 1.985 2.295 2.155 2.465 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 2.445 2.295 2.615 2.465 ;
      RECT 2.905 -0.085 3.075 0.085 ;
      RECT 2.905 2.295 3.075 2.465 ;
      RECT 3.145 1.575 3.315 1.745 ;
      RECT 3.365 -0.085 3.535 0.085 ;
      RECT 3.365 2.295 3.535 2.465 ;
    LAYER met1 ;
      RECT 0.115 1.545 0.405 1.590 ;
      RECT 0.115 1.590 3.085 1.730 ;
      RECT 0.115 1.730 0.405 1.775 ;
      RECT 0.975 1.545 1.265 1.590 ;
      RECT 0.975 1.730 1.265 1.775 ;
      RECT 1.835 1.545 2.125 1.590 ;
      RECT 1.835 1.730 2.125 1.775 ;
      RECT 3.085 1.545 3.375 1.775 ;
  END
END uvt238__aoi21_1

MACRO uvt238__oai21_1
  CLASS CORE ;
  FOREIGN uvt238__oai21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.175 0.295 3.175 0.465 ;
        RECT 1.175 0.465 1.345 1.075 ;
        RECT 1.175 1.075 1.675 1.245 ;
        RECT 3.095 1.075 3.425 1.245 ;
        RECT 3.175 0.295 3.345 1.075 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.075 0.925 1.245 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.095 1.075 2.425 1.245 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.915 1.925 2.085 ;
        RECT 1.675 1.575 2.595 1.745 ;
        RECT 1.675 1.745 1.925 1.915 ;
        RECT 2.095 0.635 2.845 0.805 ;
        RECT 2.595 1.575 2.845 1.915 ;
        RECT 2.595 1.915 2.925 2.085 ;
        RECT 2.675 0.805 2.845 1.575 ;
    END
  END Y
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
        RECT 0.000 0.000 3.680 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 3.870 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.680 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 2.295 3.680 2.465 ;
      RECT 0.095 0.635 0.425 0.805 ;
      RECT 0.095 1.915 0.425 2.085 ;
      RECT 0.175 1.575 1.095 1.745 ;
      RECT 0.175 1.745 0.425 1.915 ;
      RECT 0.595 0.295 0.925 0.805 ;
      RECT 0.595 1.915 0.925 2.085 ;
      RECT 0.675 0.085 0.845 0.295 ;
      RECT 0.675 2.085 0.845 2.295 ;
      RECT 1.095 1.575 1.345 1.915 ;
      RECT 1.095 1.915 1.425 2.085 ;
      RECT 1.595 0.635 1.925 0.805 ;
      RECT 2.095 1.915 2.425 2.085 ;
      RECT 2.175 2.085 2.345 2.295 ;
      RECT 3.095 1.915 3.425 2.085 ;
      RECT 3.175 1.575 3.345 1.915 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.175 0.635 0.345 0.805 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.175 1.575 1.345 1.745 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.525 2.295 1.695 2.465 ;
      RECT 1.675 0.635 1.845 0.805 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 1.985 2.295 2.155 2.465 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 2.445 2.295 2.615 2.465 ;
      RECT 2.905 -0.085 3.075 0.085 ;
      RECT 2.905 2.295 3.075 2.465 ;
      RECT 3.175 1.575 3.345 1.745 ;
      RECT 3.365 -0.085 3.535 0.085 ;
      RECT 3.365 2.295 3.535 2.465 ;
    LAYER met1 ;
      RECT 0.115 0.605 0.405 0.650 ;
      RECT 0.115 0.650 1.615 0.790 ;
      RECT 0.115 0.790 0.405 0.835 ;
      RECT 1.115 1.545 1.405 1.590 ;
      RECT 1.115 1.590 3.115 1.730 ;
      RECT 1.115 1.730 1.405 1.775 ;
      RECT 1.615 0.605 1.905 0.835 ;
      RECT 3.115 1.545 3.405 1.775 ;
  END
END uvt238__oai21_1

MACRO uvt238__hand_aoi21_1
  CLASS CORE ;
  FOREIGN uvt238__hand_aoi21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y R90 ;
  SITE uvt238site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.095 1.075 1.845 1.245 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.095 1.075 2.425 1.245 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 1.075 0.845 1.245 ;
        RECT 1.175 0.635 3.175 0.805 ;
        RECT 3.095 1.075 3.425 1.245 ;
        RECT 3.175 0.635 3.345 1.075 ;
      LAYER met1 ;
        RECT 0.615 1.045 0.905 1.090 ;
        RECT 0.615 1.090 0.905 1.275 ;
        RECT 0.905 1.090 1.190 1.230 ;
        RECT 1.115 0.605 1.405 0.835 ;
        RECT 1.190 0.835 1.330 1.230 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 1.915 0.425 2.085 ;
        RECT 0.175 0.635 0.925 0.805 ;
        RECT 0.175 1.575 0.345 1.915 ;
        RECT 3.095 1.915 3.425 2.085 ;
        RECT 3.175 1.575 3.345 1.915 ;
      LAYER met1 ;
        RECT 0.115 0.605 0.405 0.835 ;
        RECT 0.115 1.545 0.405 1.590 ;
        RECT 0.115 1.590 3.115 1.730 ;
        RECT 0.115 1.730 0.405 1.775 ;
        RECT 0.190 0.835 0.330 1.545 ;
        RECT 3.115 1.545 3.405 1.775 ;
    END
  END Y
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
        RECT 0.000 0.000 3.680 1.300 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.300 3.870 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.680 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 2.295 3.680 2.465 ;
      RECT 0.095 0.295 0.425 0.465 ;
      RECT 0.175 0.085 0.345 0.295 ;
      RECT 0.595 1.915 0.925 2.085 ;
      RECT 0.675 1.575 2.595 1.745 ;
      RECT 0.675 1.745 0.925 1.915 ;
      RECT 1.095 1.915 1.425 2.085 ;
      RECT 1.175 2.085 1.345 2.295 ;
      RECT 1.595 1.745 1.925 2.085 ;
      RECT 2.095 0.295 2.425 0.465 ;
      RECT 2.095 1.915 2.425 2.085 ;
      RECT 2.175 0.085 2.345 0.295 ;
      RECT 2.175 2.085 2.345 2.295 ;
      RECT 2.595 1.575 2.845 1.915 ;
      RECT 2.595 1.915 2.925 2.085 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.175 0.635 0.345 0.805 ;
      RECT 0.175 1.575 0.345 1.745 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 0.675 1.075 0.845 1.245 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.175 0.635 1.345 0.805 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.525 2.295 1.695 2.465 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 1.985 2.295 2.155 2.465 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 2.445 2.295 2.615 2.465 ;
      RECT 2.905 -0.085 3.075 0.085 ;
      RECT 2.905 2.295 3.075 2.465 ;
      RECT 3.175 1.575 3.345 1.745 ;
      RECT 3.365 -0.085 3.535 0.085 ;
      RECT 3.365 2.295 3.535 2.465 ;
  END
END uvt238__hand_aoi21_1

END LIBRARY
