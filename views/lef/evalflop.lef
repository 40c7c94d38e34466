# evalflop standard cells for IHP SG13G2: written by evalflop (crates/views), do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO evf_etspc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN evf_etspc_1 0 0 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.240 1.545 1.670 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.310 4.425 3.265 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.105 0.500 0.105 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.375 1.335 0.585 1.830 ;
      RECT 0.855 0.220 1.065 1.100 ;
      RECT 0.855 2.340 1.065 3.560 ;
      RECT 1.335 2.155 1.545 2.585 ;
      RECT 1.815 0.500 2.025 1.100 ;
      RECT 1.815 1.335 2.025 3.280 ;
      RECT 2.295 2.030 2.505 2.460 ;
      RECT 2.775 0.500 2.985 1.625 ;
      RECT 2.775 2.680 2.985 3.560 ;
      RECT 3.255 1.590 3.465 3.265 ;
      RECT 3.735 0.220 3.945 1.100 ;
      RECT 3.735 2.155 3.945 3.280 ;
      RECT 4.695 0.515 4.905 3.380 ;
      RECT 5.175 0.500 5.385 2.445 ;
      RECT 5.175 2.650 5.385 3.265 ;
      RECT 5.655 3.020 5.865 3.560 ;
    LAYER Via1 ;
      RECT 0.385 1.385 0.575 1.575 ;
      RECT 1.345 2.205 1.535 2.395 ;
      RECT 1.825 0.565 2.015 0.755 ;
      RECT 1.825 1.385 2.015 1.575 ;
      RECT 2.305 2.205 2.495 2.395 ;
      RECT 2.785 1.385 2.975 1.575 ;
      RECT 3.265 3.025 3.455 3.215 ;
      RECT 3.745 2.205 3.935 2.395 ;
      RECT 4.225 3.025 4.415 3.215 ;
      RECT 4.705 0.565 4.895 0.755 ;
      RECT 5.185 2.205 5.375 2.395 ;
      RECT 5.185 3.025 5.375 3.215 ;
    LAYER Metal2 ;
      RECT 0.335 1.380 3.025 1.580 ;
      RECT 1.295 2.200 5.425 2.400 ;
      RECT 1.775 0.560 4.945 0.760 ;
      RECT 3.215 3.020 5.425 3.220 ;
  END
END evf_etspc_1

MACRO evf_etspc_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN evf_etspc_2 0 0 ;
  SIZE 7.200 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.240 3.465 1.670 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 0.925 5.385 2.240 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.500 2.025 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.200 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.200 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.105 0.500 0.105 1.625 ;
      RECT -0.105 2.155 0.105 3.280 ;
      RECT 0.375 0.925 0.585 1.850 ;
      RECT 0.855 0.220 1.065 1.100 ;
      RECT 0.855 2.340 1.065 3.560 ;
      RECT 1.335 1.335 1.545 1.830 ;
      RECT 2.295 1.335 2.505 1.830 ;
      RECT 2.775 0.220 2.985 1.100 ;
      RECT 2.775 2.340 2.985 3.560 ;
      RECT 3.255 2.155 3.465 2.585 ;
      RECT 3.735 0.500 3.945 1.100 ;
      RECT 3.735 1.335 3.945 3.280 ;
      RECT 4.215 2.030 4.425 2.460 ;
      RECT 4.695 0.220 4.905 1.100 ;
      RECT 4.695 2.680 4.905 3.560 ;
      RECT 5.655 0.515 5.865 3.380 ;
      RECT 6.135 0.500 6.345 2.445 ;
    LAYER Via1 ;
      RECT -0.095 1.385 0.095 1.575 ;
      RECT -0.095 2.205 0.095 2.395 ;
      RECT 0.385 0.975 0.575 1.165 ;
      RECT 1.345 1.385 1.535 1.575 ;
      RECT 2.305 1.385 2.495 1.575 ;
      RECT 3.265 2.205 3.455 2.395 ;
      RECT 3.745 0.565 3.935 0.755 ;
      RECT 3.745 1.385 3.935 1.575 ;
      RECT 4.225 2.205 4.415 2.395 ;
      RECT 5.185 0.975 5.375 1.165 ;
      RECT 5.665 0.565 5.855 0.755 ;
      RECT 6.145 2.205 6.335 2.395 ;
    LAYER Metal2 ;
      RECT -0.145 1.380 3.985 1.580 ;
      RECT -0.145 2.200 6.385 2.400 ;
      RECT 0.335 0.970 5.425 1.170 ;
      RECT 3.695 0.560 5.905 0.760 ;
  END
END evf_etspc_2

MACRO evf_etspcf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN evf_etspcf_1 0 0 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 2.155 0.585 2.585 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 0.515 4.425 2.790 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 1.335 5.865 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.105 0.500 0.105 2.035 ;
      RECT -0.105 2.680 0.105 3.560 ;
      RECT -0.105 3.560 0.000 3.780 ;
      RECT 0.375 0.515 0.585 1.130 ;
      RECT 0.855 0.220 1.065 0.760 ;
      RECT 0.855 1.745 1.065 3.280 ;
      RECT 1.335 0.515 1.545 1.330 ;
      RECT 1.335 2.155 1.545 2.585 ;
      RECT 1.815 0.500 2.025 1.625 ;
      RECT 1.815 2.680 2.025 3.560 ;
      RECT 2.295 0.515 2.505 1.330 ;
      RECT 2.295 1.745 2.505 2.790 ;
      RECT 2.775 0.220 2.985 1.100 ;
      RECT 2.775 1.335 2.985 3.280 ;
      RECT 3.255 1.335 3.465 1.765 ;
      RECT 3.735 0.500 3.945 3.380 ;
      RECT 4.695 0.500 4.905 1.625 ;
      RECT 4.695 2.340 4.905 3.560 ;
      RECT 5.175 0.925 5.385 1.830 ;
      RECT 5.655 0.220 5.865 1.100 ;
    LAYER Via1 ;
      RECT -0.095 1.795 0.095 1.985 ;
      RECT 0.385 0.565 0.575 0.755 ;
      RECT 0.385 2.205 0.575 2.395 ;
      RECT 0.865 1.795 1.055 1.985 ;
      RECT 1.345 0.565 1.535 0.755 ;
      RECT 1.345 2.205 1.535 2.395 ;
      RECT 1.825 1.385 2.015 1.575 ;
      RECT 2.305 0.565 2.495 0.755 ;
      RECT 2.305 1.795 2.495 1.985 ;
      RECT 2.785 1.385 2.975 1.575 ;
      RECT 3.265 1.385 3.455 1.575 ;
      RECT 3.745 0.975 3.935 1.165 ;
      RECT 4.225 0.565 4.415 0.755 ;
      RECT 4.705 1.385 4.895 1.575 ;
      RECT 5.185 0.975 5.375 1.165 ;
      RECT 5.665 1.385 5.855 1.575 ;
    LAYER Metal2 ;
      RECT -0.145 1.790 2.545 1.990 ;
      RECT 0.335 0.560 4.465 0.760 ;
      RECT 0.335 2.200 1.585 2.400 ;
      RECT 1.775 1.380 3.505 1.580 ;
      RECT 3.695 0.970 5.425 1.170 ;
      RECT 4.655 1.380 5.905 1.580 ;
  END
END evf_etspcf_1

MACRO evf_etspcf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN evf_etspcf_2 0 0 ;
  SIZE 7.680 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.745 3.465 2.460 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.515 0.585 2.060 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.500 2.025 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.680 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.105 0.500 0.105 1.625 ;
      RECT -0.105 2.565 0.105 3.280 ;
      RECT 0.855 0.220 1.065 1.100 ;
      RECT 0.855 2.340 1.065 3.560 ;
      RECT 1.335 1.570 1.545 2.855 ;
      RECT 2.295 1.570 2.505 2.855 ;
      RECT 2.775 0.220 2.985 1.100 ;
      RECT 2.775 2.340 2.985 3.560 ;
      RECT 3.255 0.515 3.465 1.330 ;
      RECT 3.735 0.500 3.945 1.625 ;
      RECT 3.735 2.155 3.945 3.280 ;
      RECT 4.215 1.745 4.425 2.460 ;
      RECT 4.695 0.500 4.905 2.445 ;
      RECT 4.695 2.680 4.905 3.560 ;
      RECT 5.175 0.515 5.385 1.130 ;
      RECT 5.175 2.155 5.385 2.790 ;
      RECT 5.655 0.220 5.865 1.100 ;
      RECT 5.655 1.335 5.865 3.280 ;
      RECT 6.135 1.335 6.345 1.765 ;
      RECT 6.615 0.500 6.825 2.855 ;
    LAYER Via1 ;
      RECT -0.095 1.385 0.095 1.575 ;
      RECT -0.095 2.615 0.095 2.805 ;
      RECT 0.385 0.565 0.575 0.755 ;
      RECT 1.345 2.615 1.535 2.805 ;
      RECT 2.305 2.615 2.495 2.805 ;
      RECT 3.265 0.565 3.455 0.755 ;
      RECT 3.265 1.795 3.455 1.985 ;
      RECT 3.745 1.385 3.935 1.575 ;
      RECT 3.745 2.205 3.935 2.395 ;
      RECT 4.225 1.795 4.415 1.985 ;
      RECT 4.705 2.205 4.895 2.395 ;
      RECT 5.185 0.565 5.375 0.755 ;
      RECT 5.185 2.205 5.375 2.395 ;
      RECT 5.665 1.385 5.855 1.575 ;
      RECT 6.145 1.385 6.335 1.575 ;
      RECT 6.625 2.615 6.815 2.805 ;
    LAYER Metal2 ;
      RECT -0.145 1.380 6.385 1.580 ;
      RECT -0.145 2.610 6.865 2.810 ;
      RECT 0.335 0.560 5.425 0.760 ;
      RECT 3.215 1.790 4.465 1.990 ;
      RECT 3.695 2.200 5.425 2.400 ;
  END
END evf_etspcf_2

MACRO evf_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN evf_inv_1 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.570 0.585 2.000 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.105 0.500 0.105 3.280 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.855 0.220 1.065 1.100 ;
      RECT 0.855 2.340 1.065 3.560 ;
  END
END evf_inv_1

MACRO evf_tspc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN evf_tspc_1 0 0 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.550 3.945 1.980 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.335 3.465 2.370 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.105 0.500 0.105 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.375 1.570 0.585 2.855 ;
      RECT 0.855 0.220 1.065 1.100 ;
      RECT 0.855 2.340 1.065 3.560 ;
      RECT 1.335 1.600 1.545 2.445 ;
      RECT 1.815 1.090 2.025 1.625 ;
      RECT 1.815 2.565 2.025 3.280 ;
      RECT 2.295 0.500 2.505 2.855 ;
      RECT 2.775 0.515 2.985 3.280 ;
      RECT 3.255 0.400 3.465 0.830 ;
      RECT 4.215 0.220 4.425 1.100 ;
      RECT 4.215 2.680 4.425 3.560 ;
      RECT 4.695 1.335 4.905 2.070 ;
      RECT 5.175 0.515 5.385 1.570 ;
      RECT 5.175 2.155 5.385 3.280 ;
      RECT 5.655 0.500 5.865 2.445 ;
    LAYER Via1 ;
      RECT 0.385 2.615 0.575 2.805 ;
      RECT 1.345 2.205 1.535 2.395 ;
      RECT 1.825 1.385 2.015 1.575 ;
      RECT 1.825 2.615 2.015 2.805 ;
      RECT 2.305 2.615 2.495 2.805 ;
      RECT 2.785 0.565 2.975 0.755 ;
      RECT 3.265 0.565 3.455 0.755 ;
      RECT 3.265 1.385 3.455 1.575 ;
      RECT 4.705 1.385 4.895 1.575 ;
      RECT 5.185 0.565 5.375 0.755 ;
      RECT 5.185 2.205 5.375 2.395 ;
      RECT 5.665 2.205 5.855 2.395 ;
    LAYER Metal2 ;
      RECT 0.335 2.610 2.545 2.810 ;
      RECT 1.295 2.200 5.905 2.400 ;
      RECT 1.775 1.380 4.945 1.580 ;
      RECT 2.735 0.560 5.425 0.760 ;
  END
END evf_tspc_1

MACRO evf_tspc_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN evf_tspc_2 0 0 ;
  SIZE 7.680 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.550 0.585 1.980 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.335 1.065 2.370 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 0.500 4.425 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.680 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.105 0.000 0.000 0.220 ;
      RECT -0.105 0.220 0.105 0.760 ;
      RECT -0.105 2.680 0.105 3.560 ;
      RECT -0.105 3.560 0.000 3.780 ;
      RECT 0.855 0.400 1.065 0.830 ;
      RECT 1.335 0.515 1.545 3.280 ;
      RECT 1.815 0.500 2.025 2.445 ;
      RECT 2.295 0.515 2.505 1.570 ;
      RECT 2.295 2.155 2.505 3.280 ;
      RECT 2.775 1.335 2.985 2.070 ;
      RECT 3.255 0.220 3.465 1.100 ;
      RECT 3.255 2.340 3.465 3.560 ;
      RECT 3.735 1.570 3.945 2.855 ;
      RECT 4.695 1.570 4.905 2.855 ;
      RECT 5.175 0.220 5.385 1.100 ;
      RECT 5.175 2.340 5.385 3.560 ;
      RECT 5.655 1.600 5.865 2.445 ;
      RECT 6.135 1.090 6.345 1.625 ;
      RECT 6.135 2.565 6.345 3.280 ;
      RECT 6.615 0.500 6.825 2.855 ;
    LAYER Via1 ;
      RECT 0.865 0.565 1.055 0.755 ;
      RECT 0.865 1.385 1.055 1.575 ;
      RECT 1.345 0.565 1.535 0.755 ;
      RECT 1.825 2.205 2.015 2.395 ;
      RECT 2.305 0.565 2.495 0.755 ;
      RECT 2.305 2.205 2.495 2.395 ;
      RECT 2.785 1.385 2.975 1.575 ;
      RECT 3.745 2.615 3.935 2.805 ;
      RECT 4.705 2.615 4.895 2.805 ;
      RECT 5.665 2.205 5.855 2.395 ;
      RECT 6.145 1.385 6.335 1.575 ;
      RECT 6.145 2.615 6.335 2.805 ;
      RECT 6.625 2.615 6.815 2.805 ;
    LAYER Metal2 ;
      RECT 0.815 0.560 2.545 0.760 ;
      RECT 0.815 1.380 6.385 1.580 ;
      RECT 1.775 2.200 5.905 2.400 ;
      RECT 3.695 2.610 6.865 2.810 ;
  END
END evf_tspc_2

MACRO evf_tspcr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN evf_tspcr_1 0 0 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.090 3.945 2.445 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.650 0.585 2.080 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.500 2.025 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.105 0.500 0.105 3.280 ;
      RECT 0.855 0.220 1.065 1.100 ;
      RECT 0.855 2.340 1.065 3.560 ;
      RECT 1.335 1.570 1.545 2.855 ;
      RECT 2.775 0.500 2.985 3.280 ;
      RECT 3.255 1.090 3.465 1.625 ;
      RECT 3.255 2.155 3.465 2.585 ;
      RECT 3.735 2.680 3.945 3.560 ;
      RECT 4.215 0.220 4.425 0.760 ;
      RECT 4.215 1.335 4.425 2.790 ;
      RECT 4.695 1.070 4.905 1.625 ;
      RECT 4.695 2.565 4.905 3.280 ;
      RECT 5.175 0.500 5.385 0.930 ;
      RECT 5.655 1.070 5.865 1.625 ;
      RECT 5.655 3.020 5.865 3.560 ;
      RECT 6.135 0.220 6.345 1.100 ;
      RECT 6.135 1.745 6.345 2.790 ;
      RECT 6.615 0.515 6.825 3.380 ;
      RECT 7.095 0.500 7.305 2.855 ;
    LAYER Via1 ;
      RECT -0.095 1.385 0.095 1.575 ;
      RECT 1.345 2.615 1.535 2.805 ;
      RECT 2.785 1.795 2.975 1.985 ;
      RECT 3.265 1.385 3.455 1.575 ;
      RECT 3.265 2.205 3.455 2.395 ;
      RECT 3.745 2.205 3.935 2.395 ;
      RECT 4.225 1.385 4.415 1.575 ;
      RECT 4.705 1.385 4.895 1.575 ;
      RECT 4.705 2.615 4.895 2.805 ;
      RECT 5.185 0.565 5.375 0.755 ;
      RECT 5.665 1.385 5.855 1.575 ;
      RECT 6.145 1.795 6.335 1.985 ;
      RECT 6.625 0.565 6.815 0.755 ;
      RECT 7.105 2.615 7.295 2.805 ;
    LAYER Metal2 ;
      RECT -0.145 1.380 5.905 1.580 ;
      RECT 1.295 2.610 7.345 2.810 ;
      RECT 2.735 1.790 6.385 1.990 ;
      RECT 3.215 2.200 3.985 2.400 ;
      RECT 5.135 0.560 6.865 0.760 ;
  END
END evf_tspcr_1

MACRO evf_tspcr_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN evf_tspcr_2 0 0 ;
  SIZE 9.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 0.925 6.345 2.570 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.650 0.585 2.080 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.500 2.025 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.120 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.120 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.105 0.500 0.105 3.280 ;
      RECT 0.855 0.220 1.065 1.100 ;
      RECT 0.855 2.340 1.065 3.560 ;
      RECT 1.335 1.570 1.545 2.445 ;
      RECT 2.295 1.570 2.505 2.445 ;
      RECT 2.775 0.220 2.985 1.100 ;
      RECT 2.775 2.340 2.985 3.560 ;
      RECT 3.255 0.515 3.465 2.060 ;
      RECT 3.735 0.500 3.945 1.625 ;
      RECT 3.735 2.155 3.945 3.280 ;
      RECT 4.215 0.515 4.425 1.330 ;
      RECT 4.695 0.220 4.905 1.100 ;
      RECT 4.695 1.335 4.905 3.280 ;
      RECT 5.175 1.240 5.385 1.670 ;
      RECT 5.175 2.530 5.385 2.960 ;
      RECT 5.655 0.500 5.865 2.445 ;
      RECT 5.655 2.680 5.865 3.560 ;
      RECT 6.615 0.500 6.825 3.280 ;
      RECT 7.095 0.515 7.305 1.350 ;
      RECT 7.575 0.925 7.785 1.355 ;
      RECT 8.055 0.220 8.265 0.760 ;
    LAYER Via1 ;
      RECT -0.095 0.565 0.095 0.755 ;
      RECT 1.345 2.205 1.535 2.395 ;
      RECT 2.305 2.205 2.495 2.395 ;
      RECT 3.265 0.565 3.455 0.755 ;
      RECT 3.745 1.385 3.935 1.575 ;
      RECT 3.745 2.205 3.935 2.395 ;
      RECT 4.225 0.565 4.415 0.755 ;
      RECT 4.705 1.385 4.895 1.575 ;
      RECT 5.185 1.385 5.375 1.575 ;
      RECT 5.185 2.615 5.375 2.805 ;
      RECT 5.665 2.205 5.855 2.395 ;
      RECT 6.145 0.975 6.335 1.165 ;
      RECT 6.625 2.615 6.815 2.805 ;
      RECT 7.105 0.565 7.295 0.755 ;
      RECT 7.585 0.975 7.775 1.165 ;
    LAYER Metal2 ;
      RECT -0.145 0.560 7.345 0.760 ;
      RECT 1.295 2.200 5.905 2.400 ;
      RECT 3.695 1.380 5.425 1.580 ;
      RECT 5.135 2.610 6.865 2.810 ;
      RECT 6.095 0.970 7.825 1.170 ;
  END
END evf_tspcr_2

MACRO evf_tspcs_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN evf_tspcs_1 0 0 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.990 2.505 2.855 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 0.925 3.465 2.370 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 0.500 5.865 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.105 0.500 0.105 3.280 ;
      RECT 0.375 0.925 0.585 1.470 ;
      RECT 0.375 1.950 0.585 2.445 ;
      RECT 0.855 0.500 1.065 1.100 ;
      RECT 0.855 2.340 1.065 3.560 ;
      RECT 1.335 1.210 1.545 2.035 ;
      RECT 1.335 2.310 1.545 2.855 ;
      RECT 1.815 0.220 2.025 1.100 ;
      RECT 1.815 1.335 2.025 3.280 ;
      RECT 2.775 0.500 2.985 3.280 ;
      RECT 3.735 0.500 3.945 1.625 ;
      RECT 3.735 2.155 3.945 3.280 ;
      RECT 4.215 0.515 4.425 1.570 ;
      RECT 4.215 2.110 4.425 2.855 ;
      RECT 4.695 0.220 4.905 1.100 ;
      RECT 4.695 2.340 4.905 3.560 ;
      RECT 5.175 1.335 5.385 1.830 ;
    LAYER Via1 ;
      RECT -0.095 2.615 0.095 2.805 ;
      RECT 0.385 0.975 0.575 1.165 ;
      RECT 0.385 2.205 0.575 2.395 ;
      RECT 0.865 0.565 1.055 0.755 ;
      RECT 1.345 1.795 1.535 1.985 ;
      RECT 1.345 2.615 1.535 2.805 ;
      RECT 1.825 1.385 2.015 1.575 ;
      RECT 2.305 2.615 2.495 2.805 ;
      RECT 2.785 1.795 2.975 1.985 ;
      RECT 3.265 0.975 3.455 1.165 ;
      RECT 3.745 1.385 3.935 1.575 ;
      RECT 3.745 2.205 3.935 2.395 ;
      RECT 4.225 0.565 4.415 0.755 ;
      RECT 4.225 2.615 4.415 2.805 ;
      RECT 5.185 1.385 5.375 1.575 ;
    LAYER Metal2 ;
      RECT -0.145 2.610 1.585 2.810 ;
      RECT 0.335 0.970 3.505 1.170 ;
      RECT 0.335 2.200 3.985 2.400 ;
      RECT 0.815 0.560 4.465 0.760 ;
      RECT 1.295 1.790 3.025 1.990 ;
      RECT 1.775 1.380 5.425 1.580 ;
      RECT 2.255 2.610 4.465 2.810 ;
  END
END evf_tspcs_1

MACRO evf_tspcs_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN evf_tspcs_2 0 0 ;
  SIZE 7.680 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.550 0.585 1.980 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.210 2.505 2.855 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 0.500 4.905 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.680 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.105 0.500 0.105 1.625 ;
      RECT -0.105 2.680 0.105 3.560 ;
      RECT -0.105 3.560 0.000 3.780 ;
      RECT 0.855 0.220 1.065 1.100 ;
      RECT 0.855 1.745 1.065 3.280 ;
      RECT 1.335 1.195 1.545 1.625 ;
      RECT 1.335 2.110 1.545 2.855 ;
      RECT 1.815 0.500 2.025 1.100 ;
      RECT 1.815 1.335 2.025 3.280 ;
      RECT 2.775 0.500 2.985 3.280 ;
      RECT 3.255 1.745 3.465 2.210 ;
      RECT 3.735 0.220 3.945 1.100 ;
      RECT 3.735 2.340 3.945 3.560 ;
      RECT 4.215 0.925 4.425 1.830 ;
      RECT 5.175 0.925 5.385 1.830 ;
      RECT 5.655 0.220 5.865 1.100 ;
      RECT 5.655 2.340 5.865 3.560 ;
      RECT 6.135 0.515 6.345 1.570 ;
      RECT 6.135 2.155 6.345 2.585 ;
      RECT 6.615 0.500 6.825 3.280 ;
    LAYER Via1 ;
      RECT -0.095 1.385 0.095 1.575 ;
      RECT 0.865 1.795 1.055 1.985 ;
      RECT 1.345 1.385 1.535 1.575 ;
      RECT 1.345 2.615 1.535 2.805 ;
      RECT 1.825 0.565 2.015 0.755 ;
      RECT 1.825 1.385 2.015 1.575 ;
      RECT 2.305 2.615 2.495 2.805 ;
      RECT 2.785 2.205 2.975 2.395 ;
      RECT 3.265 1.795 3.455 1.985 ;
      RECT 4.225 0.975 4.415 1.165 ;
      RECT 5.185 0.975 5.375 1.165 ;
      RECT 6.145 0.565 6.335 0.755 ;
      RECT 6.145 2.205 6.335 2.395 ;
      RECT 6.625 0.975 6.815 1.165 ;
    LAYER Metal2 ;
      RECT -0.145 1.380 2.065 1.580 ;
      RECT 0.815 1.790 3.505 1.990 ;
      RECT 1.295 2.610 2.545 2.810 ;
      RECT 1.775 0.560 6.385 0.760 ;
      RECT 2.735 2.200 6.385 2.400 ;
      RECT 4.175 0.970 6.865 1.170 ;
  END
END evf_tspcs_2

END LIBRARY
