VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO uvt272__inv_1
  CLASS CORE ;
  FOREIGN uvt272__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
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
        RECT 0.595 1.575 0.925 2.425 ;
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
        RECT 0.000 0.000 1.380 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.635 1.380 2.805 ;
      RECT 0.095 0.295 0.425 0.805 ;
      RECT 0.095 1.575 0.425 2.425 ;
      RECT 0.175 0.085 0.345 0.295 ;
      RECT 0.175 2.425 0.345 2.635 ;
  END
END uvt272__inv_1

MACRO uvt272__aoi21_1
  CLASS CORE ;
  FOREIGN uvt272__aoi21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.845 1.075 1.175 1.245 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 1.075 0.675 1.245 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.345 1.075 1.675 1.245 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.095 0.295 1.425 0.805 ;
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
        RECT 0.000 0.000 2.300 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.635 2.300 2.805 ;
      RECT 0.095 0.295 0.425 0.805 ;
      RECT 0.095 1.575 0.425 2.425 ;
      RECT 0.175 0.085 0.345 0.295 ;
      RECT 0.595 1.575 0.925 2.425 ;
      RECT 0.675 2.425 0.845 2.635 ;
      RECT 1.095 1.575 1.425 2.425 ;
      RECT 1.595 0.295 1.925 0.805 ;
      RECT 1.675 0.085 1.845 0.295 ;
    LAYER met1 ;
      RECT 0.115 1.545 0.405 1.590 ;
      RECT 0.115 1.590 1.115 1.730 ;
      RECT 0.115 1.730 0.405 1.775 ;
      RECT 1.115 0.605 1.405 0.790 ;
      RECT 1.115 0.790 1.405 0.835 ;
      RECT 1.115 1.545 1.405 1.775 ;
      RECT 1.405 0.650 1.940 0.790 ;
      RECT 1.865 1.045 2.155 1.275 ;
      RECT 1.940 0.650 2.080 1.045 ;
  END
END uvt272__aoi21_1

MACRO uvt272__aoi21_2
  CLASS CORE ;
  FOREIGN uvt272__aoi21_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.845 1.075 1.675 1.245 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 1.075 0.675 1.245 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.345 1.075 3.175 1.245 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.095 0.635 1.425 0.805 ;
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
        RECT 0.000 0.000 3.680 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 2.635 3.680 2.805 ;
      RECT 0.095 0.295 0.425 0.805 ;
      RECT 0.095 1.575 0.425 1.745 ;
      RECT 0.175 0.085 0.345 0.295 ;
      RECT 0.595 0.635 0.925 0.805 ;
      RECT 0.595 1.575 0.925 2.425 ;
      RECT 0.675 0.295 1.595 0.465 ;
      RECT 0.675 0.465 0.925 0.635 ;
      RECT 0.675 2.425 0.845 2.635 ;
      RECT 1.095 1.575 1.425 1.745 ;
      RECT 1.595 0.295 1.845 0.635 ;
      RECT 1.595 0.635 1.925 0.805 ;
      RECT 1.595 1.575 1.925 2.425 ;
      RECT 1.675 2.425 1.845 2.635 ;
      RECT 2.095 0.295 2.425 0.805 ;
      RECT 2.095 1.575 2.425 1.745 ;
      RECT 2.175 0.085 2.345 0.295 ;
      RECT 2.175 1.745 2.425 1.915 ;
      RECT 2.175 1.915 3.095 2.085 ;
      RECT 3.095 0.295 3.425 0.805 ;
      RECT 3.095 1.575 3.425 1.745 ;
      RECT 3.095 1.745 3.345 2.085 ;
      RECT 3.175 0.085 3.345 0.295 ;
    LAYER met1 ;
      RECT 0.115 1.545 0.405 1.590 ;
      RECT 0.115 1.590 2.115 1.730 ;
      RECT 0.115 1.730 0.405 1.775 ;
      RECT 0.365 1.045 0.655 1.090 ;
      RECT 0.365 1.090 1.865 1.230 ;
      RECT 0.365 1.230 0.655 1.275 ;
      RECT 1.115 0.605 1.405 0.650 ;
      RECT 1.115 0.650 2.615 0.790 ;
      RECT 1.115 0.790 1.405 0.835 ;
      RECT 1.115 1.545 1.405 1.590 ;
      RECT 1.115 1.730 1.405 1.775 ;
      RECT 1.865 1.045 2.155 1.275 ;
      RECT 2.115 1.545 2.405 1.775 ;
      RECT 2.615 0.605 2.905 0.835 ;
      RECT 2.615 1.545 2.905 1.775 ;
      RECT 2.690 0.835 2.830 1.545 ;
  END
END uvt272__aoi21_2

MACRO uvt272__oai21_1
  CLASS CORE ;
  FOREIGN uvt272__oai21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.845 1.075 1.175 1.245 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 1.075 0.675 1.245 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.345 1.075 1.675 1.245 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.095 1.575 1.425 2.425 ;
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
        RECT 0.000 0.000 2.300 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.635 2.300 2.805 ;
      RECT 0.095 0.295 0.425 0.805 ;
      RECT 0.095 1.575 0.425 2.425 ;
      RECT 0.175 2.425 0.345 2.635 ;
      RECT 0.595 0.295 0.925 0.805 ;
      RECT 0.675 0.085 0.845 0.295 ;
      RECT 1.095 0.295 1.425 0.805 ;
      RECT 1.595 1.575 1.925 2.425 ;
      RECT 1.675 2.425 1.845 2.635 ;
    LAYER met1 ;
      RECT 0.115 0.605 0.405 0.650 ;
      RECT 0.115 0.650 1.115 0.790 ;
      RECT 0.115 0.790 0.405 0.835 ;
      RECT 1.115 0.605 1.405 0.835 ;
      RECT 1.115 1.545 1.405 1.775 ;
      RECT 1.190 1.090 1.865 1.230 ;
      RECT 1.190 1.230 1.330 1.545 ;
      RECT 1.865 1.045 2.155 1.275 ;
  END
END uvt272__oai21_1

MACRO uvt272__oai21_2
  CLASS CORE ;
  FOREIGN uvt272__oai21_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.845 1.075 1.675 1.245 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 1.075 0.675 1.245 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.345 1.075 3.175 1.245 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.095 1.575 1.425 1.745 ;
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
        RECT 0.000 0.000 3.680 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 2.635 3.680 2.805 ;
      RECT 0.095 0.635 0.425 0.805 ;
      RECT 0.095 1.575 0.425 2.425 ;
      RECT 0.175 2.425 0.345 2.635 ;
      RECT 0.595 0.295 0.925 0.805 ;
      RECT 0.595 1.575 0.925 1.745 ;
      RECT 0.675 0.085 0.845 0.295 ;
      RECT 0.675 1.745 0.925 1.915 ;
      RECT 0.675 1.915 1.595 2.085 ;
      RECT 1.095 0.635 1.425 0.805 ;
      RECT 1.595 0.295 1.925 0.805 ;
      RECT 1.595 1.575 1.925 1.745 ;
      RECT 1.595 1.745 1.845 2.085 ;
      RECT 1.675 0.085 1.845 0.295 ;
      RECT 2.095 0.635 2.425 0.805 ;
      RECT 2.095 1.575 2.425 2.425 ;
      RECT 2.175 0.295 3.095 0.465 ;
      RECT 2.175 0.465 2.425 0.635 ;
      RECT 2.175 2.425 2.345 2.635 ;
      RECT 3.095 0.295 3.345 0.635 ;
      RECT 3.095 0.635 3.425 0.805 ;
      RECT 3.095 1.575 3.425 2.425 ;
      RECT 3.175 2.425 3.345 2.635 ;
    LAYER met1 ;
      RECT 0.115 0.605 0.405 0.650 ;
      RECT 0.115 0.650 2.115 0.790 ;
      RECT 0.115 0.790 0.405 0.835 ;
      RECT 0.365 1.045 0.655 1.090 ;
      RECT 0.365 1.090 1.865 1.230 ;
      RECT 0.365 1.230 0.655 1.275 ;
      RECT 1.115 0.605 1.405 0.650 ;
      RECT 1.115 0.790 1.405 0.835 ;
      RECT 1.115 1.545 1.405 1.590 ;
      RECT 1.115 1.590 2.615 1.730 ;
      RECT 1.115 1.730 1.405 1.775 ;
      RECT 1.865 1.045 2.155 1.275 ;
      RECT 2.115 0.605 2.405 0.835 ;
      RECT 2.615 0.605 2.905 0.835 ;
      RECT 2.615 1.545 2.905 1.775 ;
      RECT 2.690 0.835 2.830 1.545 ;
  END
END uvt272__oai21_2

MACRO uvt272__ha_1
  CLASS CORE ;
  FOREIGN uvt272__ha_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 1.075 0.675 1.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.845 1.075 1.675 1.245 ;
    END
  END B
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.345 0.295 3.675 0.805 ;
        RECT 3.345 1.575 3.675 2.425 ;
        RECT 3.675 0.635 3.845 1.745 ;
        RECT 3.845 1.075 4.675 1.245 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.095 0.295 4.425 0.805 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.710 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.520 0.085 ;
      RECT 0.000 2.635 5.520 2.805 ;
      RECT 0.095 0.295 0.425 0.805 ;
      RECT 0.095 1.575 0.425 2.425 ;
      RECT 0.175 0.085 0.345 0.295 ;
      RECT 0.425 1.915 0.845 2.085 ;
      RECT 0.595 0.295 0.925 0.805 ;
      RECT 1.095 0.295 1.425 0.805 ;
      RECT 1.095 1.575 1.425 2.425 ;
      RECT 1.175 0.085 1.345 0.295 ;
      RECT 1.175 2.425 1.345 2.635 ;
      RECT 1.595 1.575 1.925 2.425 ;
      RECT 2.095 0.295 2.425 0.805 ;
      RECT 2.095 1.575 2.425 2.425 ;
      RECT 2.175 2.425 2.345 2.635 ;
      RECT 2.425 0.635 2.595 1.245 ;
      RECT 2.595 1.075 3.425 1.245 ;
      RECT 2.845 0.295 3.175 0.805 ;
      RECT 2.845 1.575 3.175 2.425 ;
      RECT 2.925 0.085 3.095 0.295 ;
      RECT 2.925 2.425 3.095 2.635 ;
      RECT 4.595 0.295 4.925 0.805 ;
      RECT 4.675 0.085 4.845 0.295 ;
      RECT 4.845 1.075 5.175 1.245 ;
      RECT 5.095 1.575 5.425 2.425 ;
      RECT 5.175 2.425 5.345 2.635 ;
    LAYER met1 ;
      RECT 0.365 1.045 0.655 1.090 ;
      RECT 0.365 1.090 1.865 1.230 ;
      RECT 0.365 1.230 0.655 1.275 ;
      RECT 0.615 0.605 0.905 0.790 ;
      RECT 0.615 0.790 0.905 0.835 ;
      RECT 0.615 1.885 0.905 1.930 ;
      RECT 0.615 1.930 0.905 2.115 ;
      RECT 0.905 0.650 2.940 0.790 ;
      RECT 0.905 1.930 4.690 2.070 ;
      RECT 1.615 1.545 1.905 1.590 ;
      RECT 1.615 1.590 1.905 1.775 ;
      RECT 1.865 1.045 2.155 1.275 ;
      RECT 1.905 1.590 2.440 1.730 ;
      RECT 2.365 1.045 2.655 1.275 ;
      RECT 2.440 1.275 2.580 1.730 ;
      RECT 2.940 0.650 3.080 1.930 ;
      RECT 4.115 0.605 4.405 0.650 ;
      RECT 4.115 0.650 5.115 0.790 ;
      RECT 4.115 0.790 4.405 0.835 ;
      RECT 4.115 1.545 4.405 1.775 ;
      RECT 4.190 0.835 4.330 1.545 ;
      RECT 4.690 1.090 4.865 1.275 ;
      RECT 4.690 1.275 4.830 2.070 ;
      RECT 4.865 1.045 5.155 1.275 ;
      RECT 5.115 0.605 5.405 0.835 ;
  END
END uvt272__ha_1

END LIBRARY
