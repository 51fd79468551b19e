# on12 cells, written by lef/write_lef.py from the GDS and cell cards
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE on12site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END on12site

MACRO on12_fill_1
  CLASS CORE SPACER ;
  FOREIGN on12_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE on12site ;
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
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 3.995 0.460 4.165 ;
  END
END on12_fill_1

MACRO on12_fill_2
  CLASS CORE SPACER ;
  FOREIGN on12_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE on12site ;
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
      RECT 0.000 -0.085 0.920 0.085 ;
      RECT 0.000 3.995 0.920 4.165 ;
  END
END on12_fill_2

MACRO on12_gdimux2_1
  CLASS CORE ;
  FOREIGN on12_gdimux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 4.080 ;
  SYMMETRY X Y ;
  SITE on12site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.205 0.315 3.825 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.255 1.235 1.195 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.205 1.365 5.375 1.695 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 6.440 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.125 0.255 6.295 3.825 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.440 0.085 ;
      RECT 2.215 0.085 2.385 0.935 ;
      RECT 4.775 0.085 4.945 1.095 ;
      RECT 5.465 0.085 5.635 0.715 ;
      RECT 6.095 0.385 6.125 1.695 ;
      RECT 0.435 0.425 0.605 1.865 ;
      RECT 1.695 0.425 1.865 1.365 ;
      RECT 3.515 0.425 3.685 1.865 ;
      RECT 4.145 0.425 4.315 1.095 ;
      RECT 2.995 0.605 3.165 1.865 ;
      RECT 1.065 1.365 1.235 1.695 ;
      RECT 1.695 1.365 2.070 1.865 ;
      RECT 4.350 1.365 4.520 1.695 ;
      RECT 5.755 1.365 5.925 1.865 ;
      RECT 0.435 1.865 2.070 2.035 ;
      RECT 2.255 1.865 5.925 2.035 ;
      RECT 6.095 1.865 6.125 3.705 ;
      RECT 0.635 2.035 0.805 3.695 ;
      RECT 2.255 2.035 2.425 3.735 ;
      RECT 3.685 2.035 3.855 3.665 ;
      RECT 5.635 2.355 5.805 3.995 ;
      RECT 3.225 2.995 3.395 3.665 ;
      RECT 4.145 2.995 4.315 3.665 ;
      RECT 4.605 2.995 4.775 3.995 ;
      RECT 5.065 2.995 5.235 3.665 ;
      RECT 0.315 3.025 0.345 3.695 ;
      RECT 1.625 3.405 1.795 3.995 ;
      RECT 0.000 3.995 6.440 4.165 ;
    LAYER met1 ;
      RECT 1.005 1.415 1.295 1.460 ;
      RECT 4.290 1.415 4.580 1.460 ;
      RECT 1.005 1.460 4.580 1.600 ;
      RECT 1.005 1.600 1.295 1.645 ;
      RECT 4.290 1.600 4.580 1.645 ;
      RECT 3.165 3.455 3.455 3.500 ;
      RECT 4.085 3.455 4.375 3.500 ;
      RECT 5.005 3.455 5.295 3.500 ;
      RECT 3.165 3.500 5.295 3.640 ;
      RECT 3.165 3.640 3.455 3.685 ;
      RECT 4.085 3.640 4.375 3.685 ;
      RECT 5.005 3.640 5.295 3.685 ;
  END
END on12_gdimux2_1

MACRO on12_inv_1
  CLASS CORE ;
  FOREIGN on12_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE on12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.365 0.775 2.035 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.920 0.385 1.235 0.715 ;
        RECT 1.065 0.715 1.235 2.355 ;
        RECT 0.835 2.355 1.235 3.705 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.290 0.085 0.460 0.715 ;
      RECT 0.375 2.355 0.545 3.995 ;
      RECT 0.000 3.995 1.380 4.165 ;
  END
END on12_inv_1

MACRO on12_mux2_1
  CLASS CORE ;
  FOREIGN on12_mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 4.080 ;
  SYMMETRY X Y ;
  SITE on12site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.385 1.695 2.035 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.385 2.615 1.695 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.365 0.315 2.035 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.060 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.385 4.915 3.705 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.060 0.085 ;
      RECT 0.175 0.085 0.345 0.715 ;
      RECT 4.085 0.085 4.255 0.715 ;
      RECT 0.805 0.385 1.000 0.715 ;
      RECT 1.355 0.385 1.525 0.715 ;
      RECT 1.985 0.385 2.155 3.735 ;
      RECT 2.615 0.385 2.785 0.715 ;
      RECT 3.455 0.385 3.625 1.865 ;
      RECT 4.715 0.385 4.745 0.715 ;
      RECT 0.830 0.715 1.000 1.365 ;
      RECT 0.315 1.365 0.660 1.695 ;
      RECT 0.830 1.365 1.235 1.695 ;
      RECT 2.905 1.365 3.075 1.695 ;
      RECT 3.795 1.365 3.965 1.695 ;
      RECT 4.400 1.365 4.570 1.865 ;
      RECT 0.830 1.695 1.000 2.355 ;
      RECT 1.695 1.865 1.815 2.035 ;
      RECT 2.445 1.865 2.615 3.735 ;
      RECT 3.455 1.865 4.570 2.035 ;
      RECT 3.455 2.035 3.625 2.355 ;
      RECT 0.260 2.355 0.430 3.995 ;
      RECT 0.720 2.355 1.000 3.705 ;
      RECT 3.455 2.355 3.795 3.705 ;
      RECT 4.085 2.355 4.255 3.995 ;
      RECT 4.545 2.355 4.745 3.705 ;
      RECT 1.525 2.465 1.695 3.735 ;
      RECT 0.000 3.995 5.060 4.165 ;
    LAYER met1 ;
      RECT 1.925 0.735 2.215 0.780 ;
      RECT 1.925 0.780 3.950 0.920 ;
      RECT 1.925 0.920 2.215 0.965 ;
      RECT 3.810 0.920 3.950 1.385 ;
      RECT 0.460 1.120 3.105 1.260 ;
      RECT 0.460 1.260 0.690 1.595 ;
      RECT 2.875 1.260 3.105 1.595 ;
      RECT 3.765 1.385 3.995 1.675 ;
      RECT 2.385 1.415 2.675 1.460 ;
      RECT 1.335 1.460 2.675 1.600 ;
      RECT 1.335 1.600 1.475 2.435 ;
      RECT 2.385 1.600 2.675 1.645 ;
      RECT 1.615 1.805 1.845 1.880 ;
      RECT 2.385 1.835 2.675 1.880 ;
      RECT 1.615 1.880 2.675 2.020 ;
      RECT 1.615 2.020 1.845 2.095 ;
      RECT 2.385 2.020 2.675 2.065 ;
      RECT 1.335 2.435 1.755 2.620 ;
      RECT 1.465 2.620 1.755 2.665 ;
  END
END on12_mux2_1

MACRO on12_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN on12_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE on12site ;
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
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.145 0.085 0.315 0.760 ;
      RECT 0.145 3.320 0.315 3.995 ;
      RECT 0.000 3.995 0.460 4.165 ;
  END
END on12_tap_1

END LIBRARY
