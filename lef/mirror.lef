# mirror, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror
  CLASS BLOCK ;
  FOREIGN mirror ;
  ORIGIN 0 0 ;
  SIZE 34.010 BY 9.290 ;
  SYMMETRY X Y ;
  PIN iin
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.865 1.770 1.265 7.520 ;
    END
  END iin
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 32.745 3.560 33.145 5.730 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.665 4.295 2.065 4.995 ;
        RECT 31.945 4.295 32.345 4.995 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.465 0.465 8.825 ;
        RECT 0.125 8.825 33.545 9.165 ;
        RECT 33.545 0.465 33.885 9.165 ;
        RECT 0.125 0.125 33.885 0.465 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 5.360 2.355 9.770 2.525 ;
      RECT 10.080 2.355 14.490 2.525 ;
      RECT 14.800 2.355 19.210 2.525 ;
      RECT 19.520 2.355 23.930 2.525 ;
      RECT 24.240 2.355 28.650 2.525 ;
      RECT 2.760 2.870 2.930 3.200 ;
      RECT 5.120 2.870 5.290 3.200 ;
      RECT 7.480 2.870 7.650 3.200 ;
      RECT 9.840 2.870 10.010 3.200 ;
      RECT 12.200 2.870 12.370 3.200 ;
      RECT 14.560 2.870 14.730 3.200 ;
      RECT 16.920 2.870 17.090 3.200 ;
      RECT 19.280 2.870 19.450 3.200 ;
      RECT 21.640 2.870 21.810 3.200 ;
      RECT 24.000 2.870 24.170 3.200 ;
      RECT 26.360 2.870 26.530 3.200 ;
      RECT 28.720 2.870 28.890 3.200 ;
      RECT 31.080 2.870 31.250 3.200 ;
      RECT 2.760 6.090 2.930 6.420 ;
      RECT 5.120 6.090 5.290 6.420 ;
      RECT 7.480 6.090 7.650 6.420 ;
      RECT 9.840 6.090 10.010 6.420 ;
      RECT 12.200 6.090 12.370 6.420 ;
      RECT 14.560 6.090 14.730 6.420 ;
      RECT 16.920 6.090 17.090 6.420 ;
      RECT 19.280 6.090 19.450 6.420 ;
      RECT 21.640 6.090 21.810 6.420 ;
      RECT 24.000 6.090 24.170 6.420 ;
      RECT 26.360 6.090 26.530 6.420 ;
      RECT 28.720 6.090 28.890 6.420 ;
      RECT 31.080 6.090 31.250 6.420 ;
      RECT 5.360 6.765 9.770 6.935 ;
      RECT 10.080 6.765 14.490 6.935 ;
      RECT 14.800 6.765 19.210 6.935 ;
      RECT 19.520 6.765 23.930 6.935 ;
      RECT 24.240 6.765 28.650 6.935 ;
      RECT 0.125 0.465 0.465 0.965 ;
      RECT 2.760 1.135 2.930 1.810 ;
      RECT 5.120 1.135 5.290 1.810 ;
      RECT 7.480 1.135 7.650 1.810 ;
      RECT 9.840 1.135 10.010 1.810 ;
      RECT 12.200 1.135 12.370 1.810 ;
      RECT 14.560 1.135 14.730 1.810 ;
      RECT 16.920 1.135 17.090 1.810 ;
      RECT 19.280 1.135 19.450 1.810 ;
      RECT 21.640 1.135 21.810 1.810 ;
      RECT 24.000 1.135 24.170 1.810 ;
      RECT 26.360 1.135 26.530 1.810 ;
      RECT 28.720 1.135 28.890 1.810 ;
      RECT 31.080 1.135 31.250 1.810 ;
      RECT 0.465 6.765 5.040 6.935 ;
      RECT 0.465 2.355 5.040 2.525 ;
      RECT 0.125 1.135 0.465 8.155 ;
      RECT 2.760 7.480 2.930 8.155 ;
      RECT 5.120 7.480 5.290 8.155 ;
      RECT 7.480 7.480 7.650 8.155 ;
      RECT 9.840 7.480 10.010 8.155 ;
      RECT 12.200 7.480 12.370 8.155 ;
      RECT 14.560 7.480 14.730 8.155 ;
      RECT 16.920 7.480 17.090 8.155 ;
      RECT 19.280 7.480 19.450 8.155 ;
      RECT 21.640 7.480 21.810 8.155 ;
      RECT 24.000 7.480 24.170 8.155 ;
      RECT 26.360 7.480 26.530 8.155 ;
      RECT 28.720 7.480 28.890 8.155 ;
      RECT 31.080 7.480 31.250 8.155 ;
      RECT 0.125 8.325 0.465 8.825 ;
      RECT 28.970 6.765 33.545 6.935 ;
      RECT 0.125 8.155 33.545 8.325 ;
      RECT 0.125 8.825 33.545 9.165 ;
      RECT 33.545 0.465 33.885 9.165 ;
      RECT 0.125 0.125 33.885 0.465 ;
      RECT 0.125 0.965 33.545 1.135 ;
      RECT 28.970 2.355 33.545 2.525 ;
    LAYER met1 ;
      RECT 7.435 1.775 7.695 2.585 ;
      RECT 12.155 1.775 12.415 2.585 ;
      RECT 16.875 1.775 17.135 2.585 ;
      RECT 21.595 1.775 21.855 2.585 ;
      RECT 26.315 1.775 26.575 2.585 ;
      RECT 7.435 2.890 7.695 3.885 ;
      RECT 12.155 2.890 12.415 3.885 ;
      RECT 21.595 2.890 21.855 3.885 ;
      RECT 26.315 2.890 26.575 3.885 ;
      RECT 16.875 2.890 17.135 4.345 ;
      RECT 2.715 2.890 2.975 6.400 ;
      RECT 5.075 2.890 5.335 6.400 ;
      RECT 7.435 5.405 7.695 6.400 ;
      RECT 9.795 2.890 10.055 6.400 ;
      RECT 12.155 5.405 12.415 6.400 ;
      RECT 14.515 2.890 14.775 6.400 ;
      RECT 16.875 4.945 17.135 6.400 ;
      RECT 19.235 2.890 19.495 6.400 ;
      RECT 21.595 5.405 21.855 6.400 ;
      RECT 23.955 2.890 24.215 6.400 ;
      RECT 26.315 5.405 26.575 6.400 ;
      RECT 28.675 2.890 28.935 6.400 ;
      RECT 31.035 2.890 31.295 6.400 ;
      RECT 7.435 6.705 7.695 7.515 ;
      RECT 12.155 6.705 12.415 7.515 ;
      RECT 16.875 6.705 17.135 7.515 ;
      RECT 21.595 6.705 21.855 7.515 ;
      RECT 26.315 6.705 26.575 7.515 ;
    LAYER met2 ;
      RECT 0.880 1.795 31.530 2.075 ;
      RECT 2.480 3.585 33.130 3.865 ;
      RECT 0.880 4.045 31.530 4.325 ;
      RECT 1.680 4.505 32.330 4.785 ;
      RECT 0.880 4.965 31.530 5.245 ;
      RECT 2.480 5.425 33.130 5.705 ;
      RECT 0.880 7.215 31.530 7.495 ;
  END
END mirror

END LIBRARY
