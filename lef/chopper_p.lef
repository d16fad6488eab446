# chopper_p, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO chopper_p
  CLASS BLOCK ;
  FOREIGN chopper_p ;
  ORIGIN 0 0 ;
  SIZE 16.100 BY 12.780 ;
  SYMMETRY X Y ;
  PIN ip
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.320 4.615 3.720 7.705 ;
    END
  END ip
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 12.380 5.075 12.780 8.165 ;
    END
  END in
  PIN op
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.520 5.535 2.920 6.785 ;
    END
  END op
  PIN on
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.180 5.995 13.580 7.245 ;
    END
  END on
  PIN ck
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.720 2.325 2.120 10.455 ;
        RECT 13.980 2.325 14.380 10.455 ;
    END
  END ck
  PIN ckb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.920 1.865 1.320 10.915 ;
        RECT 14.780 1.865 15.180 10.915 ;
    END
  END ckb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.520 0.520 12.260 ;
        RECT 0.180 12.260 15.580 12.600 ;
        RECT 15.580 0.520 15.920 12.600 ;
        RECT 0.180 0.180 15.920 0.520 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 5.400 2.910 5.730 3.080 ;
      RECT 6.110 2.910 6.440 3.080 ;
      RECT 6.820 2.910 7.150 3.080 ;
      RECT 7.545 2.910 8.555 3.080 ;
      RECT 8.950 2.910 9.280 3.080 ;
      RECT 9.660 2.910 9.990 3.080 ;
      RECT 10.370 2.910 10.700 3.080 ;
      RECT 4.415 3.335 4.585 4.345 ;
      RECT 5.125 3.335 5.295 4.345 ;
      RECT 5.835 3.335 6.005 4.345 ;
      RECT 6.545 3.335 6.715 4.345 ;
      RECT 7.255 3.335 7.425 4.345 ;
      RECT 7.965 3.335 8.135 4.345 ;
      RECT 8.675 3.335 8.845 4.345 ;
      RECT 9.385 3.335 9.555 4.345 ;
      RECT 10.095 3.335 10.265 4.345 ;
      RECT 10.805 3.335 10.975 4.345 ;
      RECT 11.515 3.335 11.685 4.345 ;
      RECT 4.415 8.435 4.585 9.445 ;
      RECT 5.125 8.435 5.295 9.445 ;
      RECT 5.835 8.435 6.005 9.445 ;
      RECT 6.545 8.435 6.715 9.445 ;
      RECT 7.255 8.435 7.425 9.445 ;
      RECT 7.965 8.435 8.135 9.445 ;
      RECT 8.675 8.435 8.845 9.445 ;
      RECT 9.385 8.435 9.555 9.445 ;
      RECT 10.095 8.435 10.265 9.445 ;
      RECT 10.805 8.435 10.975 9.445 ;
      RECT 11.515 8.435 11.685 9.445 ;
      RECT 5.400 9.700 5.730 9.870 ;
      RECT 6.110 9.700 6.440 9.870 ;
      RECT 6.820 9.700 7.150 9.870 ;
      RECT 7.545 9.700 8.555 9.870 ;
      RECT 8.950 9.700 9.280 9.870 ;
      RECT 9.660 9.700 9.990 9.870 ;
      RECT 10.370 9.700 10.700 9.870 ;
      RECT 0.180 0.520 0.520 1.020 ;
      RECT 4.415 1.190 4.585 2.455 ;
      RECT 5.125 1.190 5.295 2.455 ;
      RECT 5.835 1.190 6.005 2.455 ;
      RECT 6.545 1.190 6.715 2.455 ;
      RECT 7.255 1.190 7.425 2.455 ;
      RECT 7.965 1.190 8.135 2.455 ;
      RECT 8.675 1.190 8.845 2.455 ;
      RECT 9.385 1.190 9.555 2.455 ;
      RECT 10.095 1.190 10.265 2.455 ;
      RECT 10.805 1.190 10.975 2.455 ;
      RECT 11.515 1.190 11.685 2.455 ;
      RECT 0.520 9.700 5.020 9.870 ;
      RECT 0.520 2.910 5.020 3.080 ;
      RECT 0.180 1.190 0.520 11.590 ;
      RECT 4.415 10.325 4.585 11.590 ;
      RECT 5.125 10.325 5.295 11.590 ;
      RECT 5.835 10.325 6.005 11.590 ;
      RECT 6.545 10.325 6.715 11.590 ;
      RECT 7.255 10.325 7.425 11.590 ;
      RECT 7.965 10.325 8.135 11.590 ;
      RECT 8.675 10.325 8.845 11.590 ;
      RECT 9.385 10.325 9.555 11.590 ;
      RECT 10.095 10.325 10.265 11.590 ;
      RECT 10.805 10.325 10.975 11.590 ;
      RECT 11.515 10.325 11.685 11.590 ;
      RECT 0.180 11.760 0.520 12.260 ;
      RECT 11.080 9.700 15.580 9.870 ;
      RECT 0.180 11.590 15.580 11.760 ;
      RECT 0.180 12.260 15.580 12.600 ;
      RECT 15.580 0.520 15.920 12.600 ;
      RECT 0.180 0.180 15.920 0.520 ;
      RECT 0.180 1.020 15.580 1.190 ;
      RECT 11.080 2.910 15.580 3.080 ;
    LAYER met1 ;
      RECT 5.435 2.330 5.695 3.140 ;
      RECT 6.145 1.870 6.405 3.140 ;
      RECT 6.855 2.330 7.115 3.140 ;
      RECT 7.920 1.870 8.180 3.140 ;
      RECT 8.985 2.330 9.245 3.140 ;
      RECT 9.695 1.870 9.955 3.140 ;
      RECT 10.405 2.330 10.665 3.140 ;
      RECT 5.790 3.335 6.050 4.940 ;
      RECT 10.050 3.335 10.310 4.940 ;
      RECT 7.210 3.335 7.470 5.400 ;
      RECT 8.630 3.335 8.890 5.400 ;
      RECT 4.370 3.335 4.630 5.860 ;
      RECT 5.080 3.335 5.340 5.860 ;
      RECT 7.920 3.335 8.180 5.860 ;
      RECT 10.760 3.335 11.020 5.860 ;
      RECT 11.470 3.335 11.730 5.860 ;
      RECT 6.500 3.335 6.760 6.320 ;
      RECT 9.340 3.335 9.600 6.320 ;
      RECT 4.370 6.920 4.630 9.445 ;
      RECT 5.080 6.920 5.340 9.445 ;
      RECT 5.790 7.840 6.050 9.445 ;
      RECT 6.500 6.460 6.760 9.445 ;
      RECT 7.210 7.380 7.470 9.445 ;
      RECT 7.920 6.920 8.180 9.445 ;
      RECT 8.630 7.380 8.890 9.445 ;
      RECT 9.340 6.460 9.600 9.445 ;
      RECT 10.050 7.840 10.310 9.445 ;
      RECT 10.760 6.920 11.020 9.445 ;
      RECT 11.470 6.920 11.730 9.445 ;
      RECT 5.435 9.640 5.695 10.450 ;
      RECT 6.855 9.640 7.115 10.450 ;
      RECT 8.985 9.640 9.245 10.450 ;
      RECT 10.405 9.640 10.665 10.450 ;
      RECT 6.145 9.640 6.405 10.910 ;
      RECT 7.920 9.640 8.180 10.910 ;
      RECT 9.695 9.640 9.955 10.910 ;
    LAYER met2 ;
      RECT 0.935 1.890 15.165 2.170 ;
      RECT 1.735 2.350 14.365 2.630 ;
      RECT 3.335 4.640 11.965 4.920 ;
      RECT 4.135 5.100 12.765 5.380 ;
      RECT 2.535 5.560 11.965 5.840 ;
      RECT 4.135 6.020 13.565 6.300 ;
      RECT 2.535 6.480 11.965 6.760 ;
      RECT 4.135 6.940 13.565 7.220 ;
      RECT 3.335 7.400 11.965 7.680 ;
      RECT 4.135 7.860 12.765 8.140 ;
      RECT 1.735 10.150 14.365 10.430 ;
      RECT 0.935 10.610 15.165 10.890 ;
  END
END chopper_p

END LIBRARY
