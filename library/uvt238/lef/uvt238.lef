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
        RECT 0.345 1.075 0.675 1.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.595 0.295 0.925 0.805 ;
        RECT 0.595 1.575 0.925 2.085 ;
        RECT 0.925 0.635 1.095 1.745 ;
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
      RECT 0.095 0.295 0.425 0.805 ;
      RECT 0.095 1.575 0.425 2.085 ;
      RECT 0.175 0.085 0.345 0.295 ;
      RECT 0.175 2.085 0.345 2.295 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.065 2.295 1.235 2.465 ;
  END
END uvt238__inv_1

END LIBRARY
