# mirror_cascode, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_cascode
  CLASS BLOCK ;
  FOREIGN mirror_cascode ;
  ORIGIN 0 0 ;
  SIZE 26.970 BY 17.210 ;
  SYMMETRY X Y ;
  PIN iin
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.665 1.770 2.065 12.270 ;
    END
  END iin
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.705 10.560 26.105 13.190 ;
    END
  END out
  PIN vcas
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.865 7.850 1.265 15.900 ;
    END
  END vcas
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.265 4.295 3.665 4.995 ;
        RECT 24.105 4.295 24.505 4.995 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.465 0.465 16.745 ;
        RECT 0.125 16.745 26.505 17.085 ;
        RECT 26.505 0.465 26.845 17.085 ;
        RECT 0.125 0.125 26.845 0.465 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 6.960 2.355 11.370 2.525 ;
      RECT 11.680 2.355 16.090 2.525 ;
      RECT 16.400 2.355 20.810 2.525 ;
      RECT 4.360 2.870 4.530 3.200 ;
      RECT 6.720 2.870 6.890 3.200 ;
      RECT 9.080 2.870 9.250 3.200 ;
      RECT 11.440 2.870 11.610 3.200 ;
      RECT 13.800 2.870 13.970 3.200 ;
      RECT 16.160 2.870 16.330 3.200 ;
      RECT 18.520 2.870 18.690 3.200 ;
      RECT 20.880 2.870 21.050 3.200 ;
      RECT 23.240 2.870 23.410 3.200 ;
      RECT 4.360 6.090 4.530 6.420 ;
      RECT 6.720 6.090 6.890 6.420 ;
      RECT 9.080 6.090 9.250 6.420 ;
      RECT 11.440 6.090 11.610 6.420 ;
      RECT 13.800 6.090 13.970 6.420 ;
      RECT 16.160 6.090 16.330 6.420 ;
      RECT 18.520 6.090 18.690 6.420 ;
      RECT 20.880 6.090 21.050 6.420 ;
      RECT 23.240 6.090 23.410 6.420 ;
      RECT 6.960 6.765 11.370 6.935 ;
      RECT 11.680 6.765 16.090 6.935 ;
      RECT 16.400 6.765 20.810 6.935 ;
      RECT 10.630 8.895 11.980 9.065 ;
      RECT 12.430 8.895 12.760 9.065 ;
      RECT 13.210 8.895 14.560 9.065 ;
      RECT 15.010 8.895 15.340 9.065 ;
      RECT 15.790 8.895 17.140 9.065 ;
      RECT 9.500 9.410 9.670 9.740 ;
      RECT 10.360 9.410 10.530 9.740 ;
      RECT 11.220 9.410 11.390 9.740 ;
      RECT 12.080 9.410 12.250 9.740 ;
      RECT 12.940 9.410 13.110 9.740 ;
      RECT 13.800 9.410 13.970 9.740 ;
      RECT 14.660 9.410 14.830 9.740 ;
      RECT 15.520 9.410 15.690 9.740 ;
      RECT 16.380 9.410 16.550 9.740 ;
      RECT 17.240 9.410 17.410 9.740 ;
      RECT 18.100 9.410 18.270 9.740 ;
      RECT 9.500 14.010 9.670 14.340 ;
      RECT 10.360 14.010 10.530 14.340 ;
      RECT 11.220 14.010 11.390 14.340 ;
      RECT 12.080 14.010 12.250 14.340 ;
      RECT 12.940 14.010 13.110 14.340 ;
      RECT 13.800 14.010 13.970 14.340 ;
      RECT 14.660 14.010 14.830 14.340 ;
      RECT 15.520 14.010 15.690 14.340 ;
      RECT 16.380 14.010 16.550 14.340 ;
      RECT 17.240 14.010 17.410 14.340 ;
      RECT 18.100 14.010 18.270 14.340 ;
      RECT 10.630 14.685 11.980 14.855 ;
      RECT 12.430 14.685 12.760 14.855 ;
      RECT 13.210 14.685 14.560 14.855 ;
      RECT 15.010 14.685 15.340 14.855 ;
      RECT 15.790 14.685 17.140 14.855 ;
      RECT 0.125 0.465 0.465 0.965 ;
      RECT 4.360 1.135 4.530 1.810 ;
      RECT 6.720 1.135 6.890 1.810 ;
      RECT 9.080 1.135 9.250 1.810 ;
      RECT 11.440 1.135 11.610 1.810 ;
      RECT 13.800 1.135 13.970 1.810 ;
      RECT 16.160 1.135 16.330 1.810 ;
      RECT 18.520 1.135 18.690 1.810 ;
      RECT 20.880 1.135 21.050 1.810 ;
      RECT 23.240 1.135 23.410 1.810 ;
      RECT 0.465 6.765 6.640 6.935 ;
      RECT 0.465 14.685 10.180 14.855 ;
      RECT 0.465 2.355 6.640 2.525 ;
      RECT 0.125 1.135 0.465 16.075 ;
      RECT 0.465 8.895 10.180 9.065 ;
      RECT 9.500 15.400 9.670 16.075 ;
      RECT 10.360 15.400 10.530 16.075 ;
      RECT 11.220 15.400 11.390 16.075 ;
      RECT 12.080 15.400 12.250 16.075 ;
      RECT 12.940 15.400 13.110 16.075 ;
      RECT 13.800 15.400 13.970 16.075 ;
      RECT 14.660 15.400 14.830 16.075 ;
      RECT 15.520 15.400 15.690 16.075 ;
      RECT 16.380 15.400 16.550 16.075 ;
      RECT 17.240 15.400 17.410 16.075 ;
      RECT 18.100 15.400 18.270 16.075 ;
      RECT 0.125 16.245 0.465 16.745 ;
      RECT 17.590 8.895 26.505 9.065 ;
      RECT 17.590 14.685 26.505 14.855 ;
      RECT 0.125 16.075 26.505 16.245 ;
      RECT 0.125 16.745 26.505 17.085 ;
      RECT 26.505 0.465 26.845 17.085 ;
      RECT 0.125 0.125 26.845 0.465 ;
      RECT 0.125 0.965 26.505 1.135 ;
      RECT 21.130 2.355 26.505 2.525 ;
      RECT 21.130 6.765 26.505 6.935 ;
    LAYER met1 ;
      RECT 9.035 1.775 9.295 2.585 ;
      RECT 13.755 1.775 14.015 2.585 ;
      RECT 18.475 1.775 18.735 2.585 ;
      RECT 9.035 2.890 9.295 3.885 ;
      RECT 18.475 2.890 18.735 3.885 ;
      RECT 13.755 2.890 14.015 4.345 ;
      RECT 4.315 2.890 4.575 6.400 ;
      RECT 6.675 2.890 6.935 6.400 ;
      RECT 9.035 5.405 9.295 6.400 ;
      RECT 11.395 2.890 11.655 6.400 ;
      RECT 13.755 4.945 14.015 6.400 ;
      RECT 16.115 2.890 16.375 6.400 ;
      RECT 18.475 5.405 18.735 6.400 ;
      RECT 20.835 2.890 21.095 6.400 ;
      RECT 23.195 2.890 23.455 6.400 ;
      RECT 9.035 6.705 9.295 7.515 ;
      RECT 13.755 6.705 14.015 7.515 ;
      RECT 18.475 6.705 18.735 7.515 ;
      RECT 11.175 7.855 11.435 9.125 ;
      RECT 12.465 8.315 12.725 9.125 ;
      RECT 13.755 7.855 14.015 9.125 ;
      RECT 15.045 8.315 15.305 9.125 ;
      RECT 16.335 7.855 16.595 9.125 ;
      RECT 9.455 9.430 9.715 10.425 ;
      RECT 10.315 9.430 10.575 10.425 ;
      RECT 12.035 9.430 12.295 10.425 ;
      RECT 15.475 9.430 15.735 10.425 ;
      RECT 17.195 9.430 17.455 10.425 ;
      RECT 18.055 9.430 18.315 10.425 ;
      RECT 11.175 9.430 11.435 10.885 ;
      RECT 16.335 9.430 16.595 10.885 ;
      RECT 12.895 9.430 13.155 11.345 ;
      RECT 14.615 9.430 14.875 11.345 ;
      RECT 13.755 9.430 14.015 11.805 ;
      RECT 9.455 13.325 9.715 14.320 ;
      RECT 10.315 13.325 10.575 14.320 ;
      RECT 11.175 12.865 11.435 14.320 ;
      RECT 12.035 13.325 12.295 14.320 ;
      RECT 12.895 12.405 13.155 14.320 ;
      RECT 13.755 11.945 14.015 14.320 ;
      RECT 14.615 12.405 14.875 14.320 ;
      RECT 15.475 13.325 15.735 14.320 ;
      RECT 16.335 12.865 16.595 14.320 ;
      RECT 17.195 13.325 17.455 14.320 ;
      RECT 18.055 13.325 18.315 14.320 ;
      RECT 12.465 14.625 12.725 15.435 ;
      RECT 15.045 14.625 15.305 15.435 ;
      RECT 11.175 14.625 11.435 15.895 ;
      RECT 13.755 14.625 14.015 15.895 ;
      RECT 16.335 14.625 16.595 15.895 ;
    LAYER met2 ;
      RECT 1.680 1.795 23.690 2.075 ;
      RECT 4.080 3.585 25.290 3.865 ;
      RECT 2.480 4.045 23.690 4.325 ;
      RECT 3.280 4.505 24.490 4.785 ;
      RECT 2.480 4.965 23.690 5.245 ;
      RECT 4.080 5.425 25.290 5.705 ;
      RECT 1.680 7.215 23.690 7.495 ;
      RECT 0.880 7.875 23.690 8.155 ;
      RECT 0.135 8.335 26.835 8.615 ;
      RECT 4.080 10.125 25.290 10.405 ;
      RECT 4.080 10.585 26.090 10.865 ;
      RECT 2.480 11.045 23.690 11.325 ;
      RECT 1.680 11.505 23.690 11.785 ;
      RECT 1.680 11.965 23.690 12.245 ;
      RECT 2.480 12.425 23.690 12.705 ;
      RECT 4.080 12.885 26.090 13.165 ;
      RECT 4.080 13.345 25.290 13.625 ;
      RECT 0.135 15.135 26.835 15.415 ;
      RECT 0.880 15.595 23.690 15.875 ;
    LAYER met3 ;
      RECT 2.465 4.020 2.865 12.730 ;
      RECT 24.905 3.560 25.305 13.650 ;
  END
END mirror_cascode

END LIBRARY
