# pair_nvt, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_nvt
  CLASS BLOCK ;
  FOREIGN pair_nvt ;
  ORIGIN 0 0 ;
  SIZE 19.890 BY 6.100 ;
  SYMMETRY X Y ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.665 4.075 2.065 4.775 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.825 3.615 18.225 4.315 ;
    END
  END db
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.865 0.865 1.265 1.565 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.625 1.325 19.025 2.025 ;
    END
  END gb
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.465 4.535 2.865 5.235 ;
        RECT 17.025 4.535 17.425 5.235 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.465 0.465 5.635 ;
        RECT 0.125 5.635 19.425 5.975 ;
        RECT 19.425 0.465 19.765 5.975 ;
        RECT 0.125 0.125 19.765 0.465 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 5.150 2.095 7.180 2.265 ;
      RECT 7.670 2.095 9.700 2.265 ;
      RECT 10.190 2.095 12.220 2.265 ;
      RECT 12.710 2.095 14.740 2.265 ;
      RECT 3.560 2.520 3.730 3.530 ;
      RECT 4.820 2.520 4.990 3.530 ;
      RECT 6.080 2.520 6.250 3.530 ;
      RECT 7.340 2.520 7.510 3.530 ;
      RECT 8.600 2.520 8.770 3.530 ;
      RECT 9.860 2.520 10.030 3.530 ;
      RECT 11.120 2.520 11.290 3.530 ;
      RECT 12.380 2.520 12.550 3.530 ;
      RECT 13.640 2.520 13.810 3.530 ;
      RECT 14.900 2.520 15.070 3.530 ;
      RECT 16.160 2.520 16.330 3.530 ;
      RECT 0.465 2.095 4.610 2.265 ;
      RECT 0.125 0.465 0.465 5.635 ;
      RECT 0.125 5.635 19.425 5.975 ;
      RECT 19.425 0.465 19.765 5.975 ;
      RECT 0.125 0.125 19.765 0.465 ;
      RECT 15.280 2.095 19.425 2.265 ;
    LAYER met1 ;
      RECT 6.035 1.055 6.295 2.325 ;
      RECT 8.555 1.515 8.815 2.325 ;
      RECT 11.075 1.515 11.335 2.325 ;
      RECT 13.595 1.055 13.855 2.325 ;
      RECT 8.555 2.520 8.815 4.125 ;
      RECT 11.075 2.520 11.335 4.125 ;
      RECT 6.035 2.520 6.295 4.585 ;
      RECT 13.595 2.520 13.855 4.585 ;
      RECT 3.515 2.520 3.775 5.045 ;
      RECT 4.775 2.520 5.035 5.045 ;
      RECT 7.295 2.520 7.555 5.045 ;
      RECT 9.815 2.520 10.075 5.045 ;
      RECT 12.335 2.520 12.595 5.045 ;
      RECT 14.855 2.520 15.115 5.045 ;
      RECT 16.115 2.520 16.375 5.045 ;
    LAYER met2 ;
      RECT 0.880 1.075 16.610 1.355 ;
      RECT 3.280 1.535 19.010 1.815 ;
      RECT 3.280 3.825 18.210 4.105 ;
      RECT 1.680 4.285 16.610 4.565 ;
      RECT 2.480 4.745 17.410 5.025 ;
  END
END pair_nvt

END LIBRARY
