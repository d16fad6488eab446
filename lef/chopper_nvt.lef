# chopper_nvt, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO chopper_nvt
  CLASS BLOCK ;
  FOREIGN chopper_nvt ;
  ORIGIN 0 0 ;
  SIZE 17.490 BY 12.670 ;
  SYMMETRY X Y ;
  PIN ip
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.265 4.560 3.665 7.650 ;
    END
  END ip
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.825 5.020 14.225 8.110 ;
    END
  END in
  PIN op
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.465 5.480 2.865 6.730 ;
    END
  END op
  PIN on
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.625 5.940 15.025 7.190 ;
    END
  END on
  PIN ck
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.665 2.270 2.065 10.400 ;
        RECT 15.425 2.270 15.825 10.400 ;
    END
  END ck
  PIN ckb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.865 1.810 1.265 10.860 ;
        RECT 16.225 1.810 16.625 10.860 ;
    END
  END ckb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.465 0.465 12.205 ;
        RECT 0.125 12.205 17.025 12.545 ;
        RECT 17.025 0.465 17.365 12.545 ;
        RECT 0.125 0.125 17.365 0.465 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 5.570 2.855 5.900 3.025 ;
      RECT 6.430 2.855 6.760 3.025 ;
      RECT 7.290 2.855 7.620 3.025 ;
      RECT 8.070 2.855 9.420 3.025 ;
      RECT 9.870 2.855 10.200 3.025 ;
      RECT 10.730 2.855 11.060 3.025 ;
      RECT 11.590 2.855 11.920 3.025 ;
      RECT 4.360 3.280 4.530 4.290 ;
      RECT 5.220 3.280 5.390 4.290 ;
      RECT 6.080 3.280 6.250 4.290 ;
      RECT 6.940 3.280 7.110 4.290 ;
      RECT 7.800 3.280 7.970 4.290 ;
      RECT 8.660 3.280 8.830 4.290 ;
      RECT 9.520 3.280 9.690 4.290 ;
      RECT 10.380 3.280 10.550 4.290 ;
      RECT 11.240 3.280 11.410 4.290 ;
      RECT 12.100 3.280 12.270 4.290 ;
      RECT 12.960 3.280 13.130 4.290 ;
      RECT 4.360 8.380 4.530 9.390 ;
      RECT 5.220 8.380 5.390 9.390 ;
      RECT 6.080 8.380 6.250 9.390 ;
      RECT 6.940 8.380 7.110 9.390 ;
      RECT 7.800 8.380 7.970 9.390 ;
      RECT 8.660 8.380 8.830 9.390 ;
      RECT 9.520 8.380 9.690 9.390 ;
      RECT 10.380 8.380 10.550 9.390 ;
      RECT 11.240 8.380 11.410 9.390 ;
      RECT 12.100 8.380 12.270 9.390 ;
      RECT 12.960 8.380 13.130 9.390 ;
      RECT 5.570 9.645 5.900 9.815 ;
      RECT 6.430 9.645 6.760 9.815 ;
      RECT 7.290 9.645 7.620 9.815 ;
      RECT 8.070 9.645 9.420 9.815 ;
      RECT 9.870 9.645 10.200 9.815 ;
      RECT 10.730 9.645 11.060 9.815 ;
      RECT 11.590 9.645 11.920 9.815 ;
      RECT 0.125 0.465 0.465 0.965 ;
      RECT 4.360 1.135 4.530 2.400 ;
      RECT 5.220 1.135 5.390 2.400 ;
      RECT 6.080 1.135 6.250 2.400 ;
      RECT 6.940 1.135 7.110 2.400 ;
      RECT 7.800 1.135 7.970 2.400 ;
      RECT 8.660 1.135 8.830 2.400 ;
      RECT 9.520 1.135 9.690 2.400 ;
      RECT 10.380 1.135 10.550 2.400 ;
      RECT 11.240 1.135 11.410 2.400 ;
      RECT 12.100 1.135 12.270 2.400 ;
      RECT 12.960 1.135 13.130 2.400 ;
      RECT 0.465 9.645 5.040 9.815 ;
      RECT 0.465 2.855 5.040 3.025 ;
      RECT 0.125 1.135 0.465 11.535 ;
      RECT 4.360 10.270 4.530 11.535 ;
      RECT 5.220 10.270 5.390 11.535 ;
      RECT 6.080 10.270 6.250 11.535 ;
      RECT 6.940 10.270 7.110 11.535 ;
      RECT 7.800 10.270 7.970 11.535 ;
      RECT 8.660 10.270 8.830 11.535 ;
      RECT 9.520 10.270 9.690 11.535 ;
      RECT 10.380 10.270 10.550 11.535 ;
      RECT 11.240 10.270 11.410 11.535 ;
      RECT 12.100 10.270 12.270 11.535 ;
      RECT 12.960 10.270 13.130 11.535 ;
      RECT 0.125 11.705 0.465 12.205 ;
      RECT 12.450 9.645 17.025 9.815 ;
      RECT 0.125 11.535 17.025 11.705 ;
      RECT 0.125 12.205 17.025 12.545 ;
      RECT 17.025 0.465 17.365 12.545 ;
      RECT 0.125 0.125 17.365 0.465 ;
      RECT 0.125 0.965 17.025 1.135 ;
      RECT 12.450 2.855 17.025 3.025 ;
    LAYER met1 ;
      RECT 5.605 2.275 5.865 3.085 ;
      RECT 6.465 1.815 6.725 3.085 ;
      RECT 7.325 2.275 7.585 3.085 ;
      RECT 8.615 1.815 8.875 3.085 ;
      RECT 9.905 2.275 10.165 3.085 ;
      RECT 10.765 1.815 11.025 3.085 ;
      RECT 11.625 2.275 11.885 3.085 ;
      RECT 6.035 3.280 6.295 4.885 ;
      RECT 11.195 3.280 11.455 4.885 ;
      RECT 7.755 3.280 8.015 5.345 ;
      RECT 9.475 3.280 9.735 5.345 ;
      RECT 4.315 3.280 4.575 5.805 ;
      RECT 5.175 3.280 5.435 5.805 ;
      RECT 8.615 3.280 8.875 5.805 ;
      RECT 12.055 3.280 12.315 5.805 ;
      RECT 12.915 3.280 13.175 5.805 ;
      RECT 6.895 3.280 7.155 6.265 ;
      RECT 10.335 3.280 10.595 6.265 ;
      RECT 4.315 6.865 4.575 9.390 ;
      RECT 5.175 6.865 5.435 9.390 ;
      RECT 6.035 7.785 6.295 9.390 ;
      RECT 6.895 6.405 7.155 9.390 ;
      RECT 7.755 7.325 8.015 9.390 ;
      RECT 8.615 6.865 8.875 9.390 ;
      RECT 9.475 7.325 9.735 9.390 ;
      RECT 10.335 6.405 10.595 9.390 ;
      RECT 11.195 7.785 11.455 9.390 ;
      RECT 12.055 6.865 12.315 9.390 ;
      RECT 12.915 6.865 13.175 9.390 ;
      RECT 5.605 9.585 5.865 10.395 ;
      RECT 7.325 9.585 7.585 10.395 ;
      RECT 9.905 9.585 10.165 10.395 ;
      RECT 11.625 9.585 11.885 10.395 ;
      RECT 6.465 9.585 6.725 10.855 ;
      RECT 8.615 9.585 8.875 10.855 ;
      RECT 10.765 9.585 11.025 10.855 ;
    LAYER met2 ;
      RECT 0.880 1.835 16.610 2.115 ;
      RECT 1.680 2.295 15.810 2.575 ;
      RECT 3.280 4.585 13.410 4.865 ;
      RECT 4.080 5.045 14.210 5.325 ;
      RECT 2.480 5.505 13.410 5.785 ;
      RECT 4.080 5.965 15.010 6.245 ;
      RECT 2.480 6.425 13.410 6.705 ;
      RECT 4.080 6.885 15.010 7.165 ;
      RECT 3.280 7.345 13.410 7.625 ;
      RECT 4.080 7.805 14.210 8.085 ;
      RECT 1.680 10.095 15.810 10.375 ;
      RECT 0.880 10.555 16.610 10.835 ;
  END
END chopper_nvt

END LIBRARY
