# chopper, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO chopper
  CLASS BLOCK ;
  FOREIGN chopper ;
  ORIGIN 0 0 ;
  SIZE 15.990 BY 10.670 ;
  SYMMETRY X Y ;
  PIN ip
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.265 3.560 3.665 6.650 ;
    END
  END ip
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 12.325 4.020 12.725 7.110 ;
    END
  END in
  PIN op
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.465 4.480 2.865 5.730 ;
    END
  END op
  PIN on
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.125 4.940 13.525 6.190 ;
    END
  END on
  PIN ck
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.665 1.770 2.065 8.900 ;
        RECT 13.925 1.770 14.325 8.900 ;
    END
  END ck
  PIN ckb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.865 1.310 1.265 9.360 ;
        RECT 14.725 1.310 15.125 9.360 ;
    END
  END ckb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.465 0.465 10.205 ;
        RECT 0.125 10.205 15.525 10.545 ;
        RECT 15.525 0.465 15.865 10.545 ;
        RECT 0.125 0.125 15.865 0.465 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 5.345 2.355 5.675 2.525 ;
      RECT 6.055 2.355 6.385 2.525 ;
      RECT 6.765 2.355 7.095 2.525 ;
      RECT 7.490 2.355 8.500 2.525 ;
      RECT 8.895 2.355 9.225 2.525 ;
      RECT 9.605 2.355 9.935 2.525 ;
      RECT 10.315 2.355 10.645 2.525 ;
      RECT 4.360 2.870 4.530 3.200 ;
      RECT 5.070 2.870 5.240 3.200 ;
      RECT 5.780 2.870 5.950 3.200 ;
      RECT 6.490 2.870 6.660 3.200 ;
      RECT 7.200 2.870 7.370 3.200 ;
      RECT 7.910 2.870 8.080 3.200 ;
      RECT 8.620 2.870 8.790 3.200 ;
      RECT 9.330 2.870 9.500 3.200 ;
      RECT 10.040 2.870 10.210 3.200 ;
      RECT 10.750 2.870 10.920 3.200 ;
      RECT 11.460 2.870 11.630 3.200 ;
      RECT 4.360 7.470 4.530 7.800 ;
      RECT 5.070 7.470 5.240 7.800 ;
      RECT 5.780 7.470 5.950 7.800 ;
      RECT 6.490 7.470 6.660 7.800 ;
      RECT 7.200 7.470 7.370 7.800 ;
      RECT 7.910 7.470 8.080 7.800 ;
      RECT 8.620 7.470 8.790 7.800 ;
      RECT 9.330 7.470 9.500 7.800 ;
      RECT 10.040 7.470 10.210 7.800 ;
      RECT 10.750 7.470 10.920 7.800 ;
      RECT 11.460 7.470 11.630 7.800 ;
      RECT 5.345 8.145 5.675 8.315 ;
      RECT 6.055 8.145 6.385 8.315 ;
      RECT 6.765 8.145 7.095 8.315 ;
      RECT 7.490 8.145 8.500 8.315 ;
      RECT 8.895 8.145 9.225 8.315 ;
      RECT 9.605 8.145 9.935 8.315 ;
      RECT 10.315 8.145 10.645 8.315 ;
      RECT 0.125 0.465 0.465 0.965 ;
      RECT 4.360 1.135 4.530 1.810 ;
      RECT 5.070 1.135 5.240 1.810 ;
      RECT 5.780 1.135 5.950 1.810 ;
      RECT 6.490 1.135 6.660 1.810 ;
      RECT 7.200 1.135 7.370 1.810 ;
      RECT 7.910 1.135 8.080 1.810 ;
      RECT 8.620 1.135 8.790 1.810 ;
      RECT 9.330 1.135 9.500 1.810 ;
      RECT 10.040 1.135 10.210 1.810 ;
      RECT 10.750 1.135 10.920 1.810 ;
      RECT 11.460 1.135 11.630 1.810 ;
      RECT 0.465 8.145 4.965 8.315 ;
      RECT 0.465 2.355 4.965 2.525 ;
      RECT 0.125 1.135 0.465 9.535 ;
      RECT 4.360 8.860 4.530 9.535 ;
      RECT 5.070 8.860 5.240 9.535 ;
      RECT 5.780 8.860 5.950 9.535 ;
      RECT 6.490 8.860 6.660 9.535 ;
      RECT 7.200 8.860 7.370 9.535 ;
      RECT 7.910 8.860 8.080 9.535 ;
      RECT 8.620 8.860 8.790 9.535 ;
      RECT 9.330 8.860 9.500 9.535 ;
      RECT 10.040 8.860 10.210 9.535 ;
      RECT 10.750 8.860 10.920 9.535 ;
      RECT 11.460 8.860 11.630 9.535 ;
      RECT 0.125 9.705 0.465 10.205 ;
      RECT 11.025 8.145 15.525 8.315 ;
      RECT 0.125 9.535 15.525 9.705 ;
      RECT 0.125 10.205 15.525 10.545 ;
      RECT 15.525 0.465 15.865 10.545 ;
      RECT 0.125 0.125 15.865 0.465 ;
      RECT 0.125 0.965 15.525 1.135 ;
      RECT 11.025 2.355 15.525 2.525 ;
    LAYER met1 ;
      RECT 5.380 1.775 5.640 2.585 ;
      RECT 6.090 1.315 6.350 2.585 ;
      RECT 6.800 1.775 7.060 2.585 ;
      RECT 7.865 1.315 8.125 2.585 ;
      RECT 8.930 1.775 9.190 2.585 ;
      RECT 9.640 1.315 9.900 2.585 ;
      RECT 10.350 1.775 10.610 2.585 ;
      RECT 5.735 2.890 5.995 3.885 ;
      RECT 9.995 2.890 10.255 3.885 ;
      RECT 7.155 2.890 7.415 4.345 ;
      RECT 8.575 2.890 8.835 4.345 ;
      RECT 4.315 2.890 4.575 4.805 ;
      RECT 5.025 2.890 5.285 4.805 ;
      RECT 7.865 2.890 8.125 4.805 ;
      RECT 10.705 2.890 10.965 4.805 ;
      RECT 11.415 2.890 11.675 4.805 ;
      RECT 6.445 2.890 6.705 5.265 ;
      RECT 9.285 2.890 9.545 5.265 ;
      RECT 4.315 5.865 4.575 7.780 ;
      RECT 5.025 5.865 5.285 7.780 ;
      RECT 5.735 6.785 5.995 7.780 ;
      RECT 6.445 5.405 6.705 7.780 ;
      RECT 7.155 6.325 7.415 7.780 ;
      RECT 7.865 5.865 8.125 7.780 ;
      RECT 8.575 6.325 8.835 7.780 ;
      RECT 9.285 5.405 9.545 7.780 ;
      RECT 9.995 6.785 10.255 7.780 ;
      RECT 10.705 5.865 10.965 7.780 ;
      RECT 11.415 5.865 11.675 7.780 ;
      RECT 5.380 8.085 5.640 8.895 ;
      RECT 6.800 8.085 7.060 8.895 ;
      RECT 8.930 8.085 9.190 8.895 ;
      RECT 10.350 8.085 10.610 8.895 ;
      RECT 6.090 8.085 6.350 9.355 ;
      RECT 7.865 8.085 8.125 9.355 ;
      RECT 9.640 8.085 9.900 9.355 ;
    LAYER met2 ;
      RECT 0.880 1.335 15.110 1.615 ;
      RECT 1.680 1.795 14.310 2.075 ;
      RECT 3.280 3.585 11.910 3.865 ;
      RECT 4.080 4.045 12.710 4.325 ;
      RECT 2.480 4.505 11.910 4.785 ;
      RECT 4.080 4.965 13.510 5.245 ;
      RECT 2.480 5.425 11.910 5.705 ;
      RECT 4.080 5.885 13.510 6.165 ;
      RECT 3.280 6.345 11.910 6.625 ;
      RECT 4.080 6.805 12.710 7.085 ;
      RECT 1.680 8.595 14.310 8.875 ;
      RECT 0.880 9.055 15.110 9.335 ;
  END
END chopper

END LIBRARY
