VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CideqTallSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END CideqTallSite

MACRO cideq_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cideq_buf_1 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CideqTallSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2210 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.570 0.345 2.580 ;
        RECT 0.345 1.970 0.440 2.230 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 2.760 0.440 4.880 ;
        RECT 1.300 2.760 1.460 4.880 ;
        RECT 0.000 4.880 2.400 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 2.400 0.160 ;
        RECT 0.280 0.160 0.440 1.390 ;
        RECT 1.300 0.160 1.460 1.390 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.810 0.790 1.970 3.700 ;
        RECT 1.970 1.570 2.265 2.580 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.790 0.790 0.950 2.020 ;
      RECT 1.300 1.970 1.460 2.230 ;
      RECT 0.790 2.020 1.300 2.180 ;
      RECT 0.790 2.180 0.950 3.700 ;
  END
END cideq_buf_1

MACRO cideq_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cideq_buf_4 0 0 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CideqTallSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.570 0.345 2.580 ;
        RECT 0.345 1.970 0.440 2.230 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 2.760 0.440 4.880 ;
        RECT 1.300 2.760 1.460 4.880 ;
        RECT 1.810 2.760 1.970 4.880 ;
        RECT 2.830 2.760 2.990 4.880 ;
        RECT 3.850 2.760 4.010 4.880 ;
        RECT 0.000 4.880 4.320 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 4.320 0.160 ;
        RECT 0.280 0.160 0.440 1.390 ;
        RECT 1.300 0.160 1.460 1.390 ;
        RECT 1.810 0.160 1.970 1.390 ;
        RECT 2.830 0.160 2.990 1.390 ;
        RECT 3.850 0.160 4.010 1.390 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2920 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 0.790 2.480 2.020 ;
        RECT 3.340 0.790 3.500 3.700 ;
        RECT 3.500 1.570 3.705 2.580 ;
        RECT 2.320 2.020 3.340 2.180 ;
        RECT 2.320 2.180 2.480 3.700 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.790 0.790 0.950 2.020 ;
      RECT 1.810 1.970 1.970 2.230 ;
      RECT 0.790 2.020 1.810 2.180 ;
      RECT 0.790 2.180 0.950 3.700 ;
  END
END cideq_buf_4

MACRO cideq_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN cideq_fill_1 0 0 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CideqTallSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.880 0.480 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 0.480 0.160 ;
    END
  END VSS
END cideq_fill_1

MACRO cideq_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cideq_inv_1 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CideqTallSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2210 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.570 0.345 2.020 ;
        RECT 0.535 1.970 0.695 2.230 ;
        RECT 0.135 2.020 0.535 2.180 ;
        RECT 0.135 2.180 0.345 2.580 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 2.760 0.440 4.880 ;
        RECT 0.000 4.880 1.440 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 1.440 0.160 ;
        RECT 0.280 0.160 0.440 1.390 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.790 0.790 0.950 1.630 ;
        RECT 0.790 1.630 1.305 1.790 ;
        RECT 1.095 1.790 1.305 2.410 ;
        RECT 0.790 2.410 1.305 2.570 ;
        RECT 0.790 2.570 0.950 3.700 ;
    END
  END Y
END cideq_inv_1

MACRO cideq_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN cideq_tap 0 0 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CideqTallSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.880 0.480 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 0.480 0.160 ;
    END
  END VSS
END cideq_tap

MACRO cideq_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN cideq_tiehi 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CideqTallSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.790 2.410 1.305 3.700 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 2.760 0.440 4.880 ;
        RECT 0.000 4.880 1.440 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 1.440 0.160 ;
        RECT 0.280 0.160 0.440 1.390 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.790 0.790 0.950 1.970 ;
      RECT 0.535 1.970 0.950 2.230 ;
  END
END cideq_tiehi

MACRO cideq_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN cideq_tielo 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CideqTallSite ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2380 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.790 0.790 1.305 1.790 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 2.760 0.440 4.880 ;
        RECT 0.000 4.880 1.440 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 1.440 0.160 ;
        RECT 0.280 0.160 0.440 1.390 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.535 1.970 0.950 2.230 ;
      RECT 0.790 2.230 0.950 3.700 ;
  END
END cideq_tielo

MACRO cideq_tspc_div2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cideq_tspc_div2 0 0 ;
  SIZE 5.760 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CideqTallSite ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.075 1.530 3.235 2.255 ;
        RECT 1.575 2.230 1.785 2.665 ;
        RECT 2.795 2.255 3.235 2.545 ;
      LAYER Metal2 ;
        RECT 1.580 2.255 1.780 2.300 ;
        RECT 2.800 2.255 3.000 2.545 ;
        RECT 1.580 2.300 2.800 2.500 ;
        RECT 1.580 2.500 1.780 2.545 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 0.790 0.440 3.700 ;
        RECT 0.135 1.570 0.280 2.580 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.790 2.760 0.950 4.880 ;
        RECT 2.820 2.760 2.980 4.880 ;
        RECT 3.925 2.760 4.085 4.880 ;
        RECT 0.000 4.880 5.760 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 5.760 0.160 ;
        RECT 0.790 0.160 0.950 1.390 ;
        RECT 2.320 0.160 2.480 1.390 ;
        RECT 3.925 0.160 4.085 1.390 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.300 0.790 1.460 1.580 ;
      RECT 3.415 0.790 3.575 1.950 ;
      RECT 4.850 0.790 5.010 1.950 ;
      RECT 2.595 1.530 2.755 1.790 ;
      RECT 4.200 1.530 4.360 2.530 ;
      RECT 1.300 1.580 2.595 1.740 ;
      RECT 1.965 1.740 2.125 3.700 ;
      RECT 3.415 1.950 4.200 2.110 ;
      RECT 4.540 1.950 5.010 2.110 ;
      RECT 3.415 2.110 3.575 3.700 ;
      RECT 4.540 2.110 4.700 4.370 ;
    LAYER Via1 ;
      RECT 1.585 2.305 1.775 2.495 ;
      RECT 2.805 2.305 2.995 2.495 ;
  END
END cideq_tspc_div2

MACRO cideq_tspc_div2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cideq_tspc_div2_2 0 0 ;
  SIZE 8.160 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CideqTallSite ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.075 1.530 3.235 2.255 ;
        RECT 1.095 2.230 1.305 2.665 ;
        RECT 2.795 2.255 3.235 2.545 ;
      LAYER Metal2 ;
        RECT 1.055 2.300 3.045 2.500 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6460 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.130 0.790 7.290 3.700 ;
        RECT 5.325 1.530 5.485 1.580 ;
        RECT 7.290 1.570 7.545 2.580 ;
        RECT 5.325 1.580 7.130 1.740 ;
        RECT 5.325 1.740 5.485 1.790 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 2.760 0.440 4.880 ;
        RECT 2.820 2.760 2.980 4.880 ;
        RECT 4.200 2.760 4.360 4.880 ;
        RECT 5.220 2.760 5.380 4.880 ;
        RECT 6.620 2.760 6.780 4.880 ;
        RECT 7.640 2.760 7.800 4.880 ;
        RECT 0.000 4.880 8.160 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 8.160 0.160 ;
        RECT 0.280 0.160 0.440 1.390 ;
        RECT 1.045 0.160 1.460 0.610 ;
        RECT 2.320 0.160 2.480 1.390 ;
        RECT 3.925 0.160 4.085 1.390 ;
        RECT 6.620 0.160 6.780 1.390 ;
        RECT 7.640 0.160 7.800 1.390 ;
        RECT 1.300 0.610 1.460 1.390 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.475 0.395 5.600 0.555 ;
      RECT 5.600 0.395 5.760 1.390 ;
      RECT 4.475 0.555 4.635 1.390 ;
      RECT 0.790 0.790 0.950 1.580 ;
      RECT 3.415 0.790 3.575 1.950 ;
      RECT 4.985 0.790 5.145 2.320 ;
      RECT 2.595 1.530 2.755 1.790 ;
      RECT 4.200 1.530 4.360 2.530 ;
      RECT 0.790 1.580 2.595 1.740 ;
      RECT 1.485 1.740 1.645 3.700 ;
      RECT 3.415 1.950 4.200 2.110 ;
      RECT 3.415 2.110 3.575 3.700 ;
      RECT 4.710 2.320 5.145 2.480 ;
      RECT 4.710 2.480 4.870 4.370 ;
    LAYER Via1 ;
      RECT 1.105 2.305 1.295 2.495 ;
      RECT 2.805 2.305 2.995 2.495 ;
  END
END cideq_tspc_div2_2

END LIBRARY
