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

MACRO cideq_buf_16
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cideq_buf_16 0 0 ;
  SIZE 11.520 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CideqTallSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8840 LAYER Metal1 ;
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
        RECT 2.320 2.760 2.480 4.880 ;
        RECT 2.830 2.760 2.990 4.880 ;
        RECT 3.850 2.760 4.010 4.880 ;
        RECT 4.870 2.760 5.030 4.880 ;
        RECT 5.890 2.760 6.050 4.880 ;
        RECT 6.910 2.760 7.070 4.880 ;
        RECT 7.930 2.760 8.090 4.880 ;
        RECT 8.950 2.760 9.110 4.880 ;
        RECT 9.970 2.760 10.130 4.880 ;
        RECT 10.990 2.760 11.150 4.880 ;
        RECT 0.000 4.880 11.520 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 11.520 0.160 ;
        RECT 0.280 0.160 0.440 1.390 ;
        RECT 1.300 0.160 1.460 1.390 ;
        RECT 2.320 0.160 2.480 1.390 ;
        RECT 2.830 0.160 2.990 1.390 ;
        RECT 3.850 0.160 4.010 1.390 ;
        RECT 4.870 0.160 5.030 1.390 ;
        RECT 5.890 0.160 6.050 1.390 ;
        RECT 6.910 0.160 7.070 1.390 ;
        RECT 7.930 0.160 8.090 1.390 ;
        RECT 8.950 0.160 9.110 1.390 ;
        RECT 9.970 0.160 10.130 1.390 ;
        RECT 10.990 0.160 11.150 1.390 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.1680 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.340 0.790 3.500 2.020 ;
        RECT 4.360 0.790 4.520 2.020 ;
        RECT 5.380 0.790 5.540 2.020 ;
        RECT 6.400 0.790 6.560 2.020 ;
        RECT 7.420 0.790 7.580 2.020 ;
        RECT 8.440 0.790 8.600 2.020 ;
        RECT 9.460 0.790 9.620 2.020 ;
        RECT 10.480 0.790 10.640 3.700 ;
        RECT 10.640 1.570 10.905 2.580 ;
        RECT 3.340 2.020 10.480 2.180 ;
        RECT 3.340 2.180 3.500 3.700 ;
        RECT 4.360 2.180 4.520 3.700 ;
        RECT 5.380 2.180 5.540 3.700 ;
        RECT 6.400 2.180 6.560 3.700 ;
        RECT 7.420 2.180 7.580 3.700 ;
        RECT 8.440 2.180 8.600 3.700 ;
        RECT 9.460 2.180 9.620 3.700 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.790 0.790 0.950 2.020 ;
      RECT 1.810 0.790 1.970 2.020 ;
      RECT 2.830 1.970 2.990 2.230 ;
      RECT 0.790 2.020 2.830 2.180 ;
      RECT 0.790 2.180 0.950 3.700 ;
      RECT 1.810 2.180 1.970 3.700 ;
  END
END cideq_buf_16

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

MACRO cideq_msr_div2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cideq_msr_div2 0 0 ;
  SIZE 10.080 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CideqTallSite ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2210 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.960 1.530 5.120 1.955 ;
        RECT 4.935 1.955 5.145 2.245 ;
        RECT 4.960 2.245 5.120 2.530 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.120 0.790 9.280 1.390 ;
        RECT 9.280 1.230 9.440 1.955 ;
        RECT 9.255 1.955 9.465 2.245 ;
        RECT 9.280 2.245 9.440 2.920 ;
        RECT 9.120 2.760 9.280 3.700 ;
    END
  END Q
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2990 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.360 1.200 3.570 1.580 ;
        RECT 0.720 1.580 0.835 1.955 ;
        RECT 0.835 1.580 1.045 1.740 ;
        RECT 3.335 1.580 3.595 1.740 ;
        RECT 0.835 1.740 1.020 1.945 ;
        RECT 3.385 1.740 3.545 2.530 ;
        RECT 0.835 1.945 0.995 2.530 ;
        RECT 0.615 1.955 0.835 2.245 ;
      LAYER Metal2 ;
        RECT 0.815 1.035 3.365 1.235 ;
        RECT 3.365 1.035 3.565 1.490 ;
        RECT 0.815 1.235 1.015 1.945 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.130 2.750 3.290 4.880 ;
        RECT 8.610 2.750 8.770 4.880 ;
        RECT 1.090 2.760 1.250 4.880 ;
        RECT 4.705 2.760 4.865 4.880 ;
        RECT 6.570 2.760 6.730 4.880 ;
        RECT 0.000 4.880 10.080 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 10.080 0.160 ;
        RECT 0.580 0.160 0.740 1.390 ;
        RECT 3.640 0.160 3.800 1.020 ;
        RECT 4.705 0.160 4.865 1.020 ;
        RECT 6.570 0.160 6.730 1.390 ;
        RECT 8.610 0.160 8.770 1.020 ;
        RECT 9.830 0.160 9.990 2.160 ;
        RECT 0.090 1.230 0.580 1.390 ;
        RECT 0.090 1.390 0.250 2.160 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.720 0.365 2.150 0.575 ;
      RECT 4.130 0.365 4.420 0.575 ;
      RECT 7.710 0.365 8.140 0.575 ;
      RECT 5.215 0.390 5.375 1.020 ;
      RECT 5.375 0.390 5.565 0.550 ;
      RECT 5.375 0.550 5.435 2.920 ;
      RECT 4.195 0.575 4.355 0.810 ;
      RECT 2.110 0.760 2.270 1.655 ;
      RECT 2.620 0.760 2.780 0.810 ;
      RECT 7.590 0.760 7.750 2.750 ;
      RECT 8.100 0.760 8.260 1.020 ;
      RECT 1.600 0.790 1.760 1.390 ;
      RECT 6.060 0.790 6.220 1.390 ;
      RECT 2.485 0.810 2.780 1.020 ;
      RECT 4.110 0.810 4.355 1.020 ;
      RECT 5.435 0.810 5.485 2.920 ;
      RECT 7.965 0.810 8.100 2.910 ;
      RECT 1.760 1.010 1.895 1.390 ;
      RECT 5.690 1.010 6.060 1.170 ;
      RECT 2.485 1.020 2.645 2.750 ;
      RECT 4.110 1.020 4.270 2.760 ;
      RECT 5.325 1.020 5.375 4.410 ;
      RECT 8.100 1.020 8.125 2.750 ;
      RECT 5.690 1.170 5.850 2.665 ;
      RECT 1.735 1.390 1.895 2.760 ;
      RECT 4.450 1.530 4.610 2.530 ;
      RECT 1.295 1.580 1.555 1.740 ;
      RECT 2.825 1.580 3.085 1.740 ;
      RECT 6.265 1.580 6.525 1.740 ;
      RECT 6.890 1.580 7.150 1.740 ;
      RECT 8.305 1.580 8.565 1.740 ;
      RECT 8.815 1.580 9.075 1.740 ;
      RECT 2.085 1.655 2.295 1.945 ;
      RECT 1.345 1.740 1.505 2.255 ;
      RECT 2.875 1.740 3.035 2.255 ;
      RECT 6.290 1.740 6.500 1.945 ;
      RECT 6.940 1.740 7.100 2.255 ;
      RECT 8.355 1.740 8.515 2.255 ;
      RECT 8.865 1.740 9.025 2.255 ;
      RECT 2.110 1.945 2.270 3.010 ;
      RECT 6.315 1.945 6.475 2.530 ;
      RECT 1.320 2.255 1.530 2.545 ;
      RECT 2.850 2.255 3.060 2.545 ;
      RECT 6.915 2.255 7.125 2.545 ;
      RECT 8.330 2.255 8.540 2.545 ;
      RECT 8.840 2.255 9.050 2.545 ;
      RECT 5.665 2.665 5.875 2.760 ;
      RECT 2.485 2.750 2.805 2.910 ;
      RECT 3.615 2.750 3.825 3.825 ;
      RECT 7.565 2.750 7.775 3.390 ;
      RECT 8.100 2.750 8.260 3.010 ;
      RECT 0.555 2.760 0.765 3.825 ;
      RECT 1.575 2.760 1.895 2.920 ;
      RECT 4.110 2.760 4.355 2.920 ;
      RECT 5.215 2.760 5.325 4.410 ;
      RECT 5.665 2.760 6.220 2.920 ;
      RECT 2.595 2.910 2.805 3.825 ;
      RECT 1.575 2.920 1.785 3.825 ;
      RECT 4.195 2.920 4.355 4.160 ;
      RECT 5.665 2.920 5.875 2.955 ;
      RECT 6.060 2.920 6.220 3.700 ;
      RECT 1.805 4.160 2.065 4.320 ;
      RECT 4.145 4.160 4.405 4.320 ;
      RECT 7.795 4.160 8.055 4.320 ;
      RECT 1.830 4.320 2.040 4.700 ;
      RECT 7.820 4.320 8.030 4.700 ;
      RECT 5.190 4.410 5.400 4.700 ;
    LAYER Via1 ;
      RECT 1.840 0.375 2.030 0.565 ;
      RECT 4.180 0.375 4.370 0.565 ;
      RECT 7.830 0.375 8.020 0.565 ;
      RECT 3.370 1.250 3.560 1.440 ;
      RECT 0.820 1.705 1.010 1.895 ;
      RECT 2.095 1.705 2.285 1.895 ;
      RECT 6.300 1.705 6.490 1.895 ;
      RECT 1.330 2.305 1.520 2.495 ;
      RECT 2.860 2.305 3.050 2.495 ;
      RECT 6.925 2.305 7.115 2.495 ;
      RECT 8.340 2.305 8.530 2.495 ;
      RECT 8.850 2.305 9.040 2.495 ;
      RECT 5.675 2.715 5.865 2.905 ;
      RECT 7.575 3.150 7.765 3.340 ;
      RECT 0.565 3.585 0.755 3.775 ;
      RECT 1.585 3.585 1.775 3.775 ;
      RECT 2.605 3.585 2.795 3.775 ;
      RECT 3.625 3.585 3.815 3.775 ;
      RECT 1.840 4.460 2.030 4.650 ;
      RECT 5.200 4.460 5.390 4.650 ;
      RECT 7.830 4.460 8.020 4.650 ;
    LAYER Metal2 ;
      RECT 1.790 0.370 8.070 0.570 ;
      RECT 4.375 1.590 5.705 1.700 ;
      RECT 2.045 1.700 9.045 1.790 ;
      RECT 2.045 1.790 4.575 1.900 ;
      RECT 5.505 1.790 8.845 1.900 ;
      RECT 8.845 1.790 9.045 2.545 ;
      RECT 1.325 2.255 1.525 3.345 ;
      RECT 6.920 2.255 7.120 2.910 ;
      RECT 8.335 2.255 8.535 4.215 ;
      RECT 2.810 2.300 3.110 2.500 ;
      RECT 3.110 2.300 3.310 2.710 ;
      RECT 3.110 2.710 6.920 2.910 ;
      RECT 1.525 3.145 7.815 3.345 ;
      RECT 0.515 3.580 1.825 3.780 ;
      RECT 2.555 3.580 3.865 3.780 ;
      RECT 0.560 3.780 0.760 4.015 ;
      RECT 0.560 4.015 8.335 4.215 ;
      RECT 1.790 4.455 8.070 4.655 ;
  END
END cideq_msr_div2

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

MACRO cideq_tspc_div23
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cideq_tspc_div23 0 0 ;
  SIZE 14.880 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CideqTallSite ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6240 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.450 1.530 4.610 2.255 ;
        RECT 3.015 2.115 3.225 2.665 ;
        RECT 4.170 2.255 4.610 2.545 ;
      LAYER Metal2 ;
        RECT 2.975 2.300 4.420 2.500 ;
    END
  END CK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2210 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.175 0.340 11.385 0.985 ;
    END
  END MC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6460 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.605 0.790 13.765 3.700 ;
        RECT 13.765 1.570 14.265 2.580 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 2.760 0.440 4.880 ;
        RECT 2.165 2.760 2.325 4.880 ;
        RECT 4.195 2.760 4.355 4.880 ;
        RECT 5.300 2.760 5.460 4.880 ;
        RECT 7.660 2.760 7.820 4.880 ;
        RECT 8.765 2.760 8.925 4.880 ;
        RECT 10.945 2.760 11.105 4.880 ;
        RECT 12.075 2.760 12.235 4.880 ;
        RECT 13.095 2.760 13.255 4.880 ;
        RECT 14.115 2.760 14.275 4.880 ;
        RECT 0.000 4.880 14.880 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 14.880 0.160 ;
        RECT 0.280 0.160 0.440 1.390 ;
        RECT 1.545 0.160 1.705 1.390 ;
        RECT 3.695 0.160 3.855 1.390 ;
        RECT 5.300 0.160 5.460 1.390 ;
        RECT 7.660 0.160 7.820 1.390 ;
        RECT 9.265 0.160 9.425 1.390 ;
        RECT 11.565 0.160 11.725 1.390 ;
        RECT 12.075 0.160 12.235 1.390 ;
        RECT 13.095 0.160 13.255 1.390 ;
        RECT 14.115 0.160 14.275 1.390 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.885 0.340 2.095 0.770 ;
      RECT 6.710 0.340 6.920 0.630 ;
      RECT 6.735 0.630 6.895 2.110 ;
      RECT 0.790 0.790 0.950 4.095 ;
      RECT 2.675 0.790 2.835 1.580 ;
      RECT 4.790 0.790 4.950 1.950 ;
      RECT 6.225 0.790 6.385 1.950 ;
      RECT 8.170 0.790 8.330 3.700 ;
      RECT 10.435 0.790 10.595 1.740 ;
      RECT 12.585 0.790 12.745 2.020 ;
      RECT 3.970 1.530 4.130 1.790 ;
      RECT 5.575 1.530 5.735 2.530 ;
      RECT 7.385 1.530 7.545 1.950 ;
      RECT 8.510 1.530 8.670 2.255 ;
      RECT 8.990 1.530 9.150 1.580 ;
      RECT 2.675 1.580 3.970 1.740 ;
      RECT 8.990 1.580 10.435 1.740 ;
      RECT 3.405 1.740 3.565 3.700 ;
      RECT 8.990 1.740 9.150 1.790 ;
      RECT 9.705 1.740 9.865 3.700 ;
      RECT 1.545 1.950 2.835 2.110 ;
      RECT 4.790 1.950 5.575 2.110 ;
      RECT 5.915 1.950 6.385 2.110 ;
      RECT 6.895 1.950 7.205 2.110 ;
      RECT 7.385 1.950 8.170 2.110 ;
      RECT 10.435 1.950 11.725 2.110 ;
      RECT 13.095 1.970 13.255 2.230 ;
      RECT 12.585 2.020 13.095 2.180 ;
      RECT 1.545 2.110 1.705 3.700 ;
      RECT 2.675 2.110 2.835 3.700 ;
      RECT 4.790 2.110 4.950 3.700 ;
      RECT 5.915 2.110 6.075 4.370 ;
      RECT 7.045 2.110 7.205 3.700 ;
      RECT 7.385 2.110 7.545 2.530 ;
      RECT 10.435 2.110 10.595 3.700 ;
      RECT 11.565 2.110 11.725 3.700 ;
      RECT 10.045 2.115 10.255 2.545 ;
      RECT 12.585 2.180 12.745 3.700 ;
      RECT 8.510 2.255 8.950 2.545 ;
      RECT 0.765 4.095 0.975 4.385 ;
      RECT 10.450 4.095 10.765 4.385 ;
    LAYER Via1 ;
      RECT 1.895 0.390 2.085 0.580 ;
      RECT 6.720 0.390 6.910 0.580 ;
      RECT 3.025 2.305 3.215 2.495 ;
      RECT 4.180 2.305 4.370 2.495 ;
      RECT 8.750 2.305 8.940 2.495 ;
      RECT 10.055 2.305 10.245 2.495 ;
      RECT 0.775 4.145 0.965 4.335 ;
      RECT 10.565 4.145 10.755 4.335 ;
    LAYER Metal2 ;
      RECT 1.845 0.385 6.960 0.585 ;
      RECT 8.700 2.300 10.295 2.500 ;
      RECT 0.725 4.140 10.805 4.340 ;
  END
END cideq_tspc_div23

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
