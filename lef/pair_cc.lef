# pair_cc, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_cc
  CLASS BLOCK ;
  FOREIGN pair_cc ;
  ORIGIN 0 0 ;
  SIZE 21.000 BY 27.400 ;
  SYMMETRY X Y ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.720 13.075 2.120 14.785 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.880 12.615 19.280 14.325 ;
    END
  END db
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.920 5.865 1.320 21.075 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.680 6.325 20.080 21.535 ;
    END
  END gb
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.520 13.350 2.920 14.050 ;
        RECT 18.080 13.350 18.480 14.050 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.520 0.520 26.880 ;
        RECT 0.180 26.880 20.820 27.220 ;
        RECT 20.480 0.520 20.820 26.880 ;
        RECT 0.180 0.180 20.820 0.520 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 5.235 6.910 7.605 7.080 ;
      RECT 7.955 6.910 10.325 7.080 ;
      RECT 10.675 6.910 13.045 7.080 ;
      RECT 13.395 6.910 15.765 7.080 ;
      RECT 3.615 7.465 3.785 12.215 ;
      RECT 4.975 7.465 5.145 12.215 ;
      RECT 6.335 7.465 6.505 12.215 ;
      RECT 7.695 7.465 7.865 12.215 ;
      RECT 9.055 7.465 9.225 12.215 ;
      RECT 10.415 7.465 10.585 12.215 ;
      RECT 11.775 7.465 11.945 12.215 ;
      RECT 13.135 7.465 13.305 12.215 ;
      RECT 14.495 7.465 14.665 12.215 ;
      RECT 15.855 7.465 16.025 12.215 ;
      RECT 17.215 7.465 17.385 12.215 ;
      RECT 3.615 15.185 3.785 19.935 ;
      RECT 4.975 15.185 5.145 19.935 ;
      RECT 6.335 15.185 6.505 19.935 ;
      RECT 7.695 15.185 7.865 19.935 ;
      RECT 9.055 15.185 9.225 19.935 ;
      RECT 10.415 15.185 10.585 19.935 ;
      RECT 11.775 15.185 11.945 19.935 ;
      RECT 13.135 15.185 13.305 19.935 ;
      RECT 14.495 15.185 14.665 19.935 ;
      RECT 15.855 15.185 16.025 19.935 ;
      RECT 17.215 15.185 17.385 19.935 ;
      RECT 5.235 20.320 7.605 20.490 ;
      RECT 7.955 20.320 10.325 20.490 ;
      RECT 10.675 20.320 13.045 20.490 ;
      RECT 13.395 20.320 15.765 20.490 ;
      RECT 0.180 0.520 0.520 1.020 ;
      RECT 3.615 1.190 3.785 6.325 ;
      RECT 4.975 1.190 5.145 6.325 ;
      RECT 6.335 1.190 6.505 6.325 ;
      RECT 7.695 1.190 7.865 6.325 ;
      RECT 9.055 1.190 9.225 6.325 ;
      RECT 10.415 1.190 10.585 6.325 ;
      RECT 11.775 1.190 11.945 6.325 ;
      RECT 13.135 1.190 13.305 6.325 ;
      RECT 14.495 1.190 14.665 6.325 ;
      RECT 15.855 1.190 16.025 6.325 ;
      RECT 17.215 1.190 17.385 6.325 ;
      RECT 0.520 20.320 4.885 20.490 ;
      RECT 0.520 6.910 4.885 7.080 ;
      RECT 0.180 1.190 0.520 26.210 ;
      RECT 3.615 21.075 3.785 26.210 ;
      RECT 4.975 21.075 5.145 26.210 ;
      RECT 6.335 21.075 6.505 26.210 ;
      RECT 7.695 21.075 7.865 26.210 ;
      RECT 9.055 21.075 9.225 26.210 ;
      RECT 10.415 21.075 10.585 26.210 ;
      RECT 11.775 21.075 11.945 26.210 ;
      RECT 13.135 21.075 13.305 26.210 ;
      RECT 14.495 21.075 14.665 26.210 ;
      RECT 15.855 21.075 16.025 26.210 ;
      RECT 17.215 21.075 17.385 26.210 ;
      RECT 0.180 26.380 0.520 26.880 ;
      RECT 16.115 20.320 20.480 20.490 ;
      RECT 0.180 1.020 20.480 1.190 ;
      RECT 0.180 26.210 20.480 26.380 ;
      RECT 0.180 26.880 20.820 27.220 ;
      RECT 20.480 0.520 20.820 26.880 ;
      RECT 0.180 0.180 20.820 0.520 ;
      RECT 16.115 6.910 20.480 7.080 ;
    LAYER met1 ;
      RECT 6.290 5.870 6.550 7.140 ;
      RECT 9.010 6.330 9.270 7.140 ;
      RECT 11.730 6.330 11.990 7.140 ;
      RECT 14.450 5.870 14.710 7.140 ;
      RECT 9.010 7.535 9.270 12.940 ;
      RECT 11.730 7.535 11.990 12.940 ;
      RECT 6.290 7.535 6.550 13.400 ;
      RECT 14.450 7.535 14.710 13.400 ;
      RECT 3.570 7.535 3.830 19.865 ;
      RECT 4.930 7.535 5.190 19.865 ;
      RECT 6.290 14.000 6.550 19.865 ;
      RECT 7.650 7.535 7.910 19.865 ;
      RECT 9.010 14.460 9.270 19.865 ;
      RECT 10.370 7.535 10.630 19.865 ;
      RECT 11.730 14.460 11.990 19.865 ;
      RECT 13.090 7.535 13.350 19.865 ;
      RECT 14.450 14.000 14.710 19.865 ;
      RECT 15.810 7.535 16.070 19.865 ;
      RECT 17.170 7.535 17.430 19.865 ;
      RECT 9.010 20.260 9.270 21.070 ;
      RECT 11.730 20.260 11.990 21.070 ;
      RECT 6.290 20.260 6.550 21.530 ;
      RECT 14.450 20.260 14.710 21.530 ;
    LAYER met2 ;
      RECT 0.935 5.890 17.665 6.170 ;
      RECT 3.335 6.350 20.065 6.630 ;
      RECT 3.335 12.640 19.265 12.920 ;
      RECT 1.735 13.100 17.665 13.380 ;
      RECT 2.535 13.560 18.465 13.840 ;
      RECT 3.335 14.020 19.265 14.300 ;
      RECT 1.735 14.480 17.665 14.760 ;
      RECT 0.935 20.770 17.665 21.050 ;
      RECT 3.335 21.230 20.065 21.510 ;
  END
END pair_cc

END LIBRARY
