# pair_id, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_id
  CLASS BLOCK ;
  FOREIGN pair_id ;
  ORIGIN 0 0 ;
  SIZE 15.890 BY 7.100 ;
  SYMMETRY X Y ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.665 5.075 2.065 5.775 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.825 4.615 14.225 5.315 ;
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
        RECT 14.625 1.325 15.025 2.025 ;
    END
  END gb
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.465 5.535 2.865 6.235 ;
        RECT 13.025 5.535 13.425 6.235 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.465 0.465 6.635 ;
        RECT 0.125 6.635 15.425 6.975 ;
        RECT 15.425 0.465 15.765 6.975 ;
        RECT 0.125 0.125 15.765 0.465 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 4.690 2.095 6.040 2.265 ;
      RECT 6.410 2.095 7.760 2.265 ;
      RECT 8.130 2.095 9.480 2.265 ;
      RECT 9.850 2.095 11.200 2.265 ;
      RECT 3.560 2.510 3.730 4.540 ;
      RECT 4.420 2.510 4.590 4.540 ;
      RECT 5.280 2.510 5.450 4.540 ;
      RECT 6.140 2.510 6.310 4.540 ;
      RECT 7.000 2.510 7.170 4.540 ;
      RECT 7.860 2.510 8.030 4.540 ;
      RECT 8.720 2.510 8.890 4.540 ;
      RECT 9.580 2.510 9.750 4.540 ;
      RECT 10.440 2.510 10.610 4.540 ;
      RECT 11.300 2.510 11.470 4.540 ;
      RECT 12.160 2.510 12.330 4.540 ;
      RECT 0.465 2.095 4.240 2.265 ;
      RECT 0.125 0.465 0.465 6.635 ;
      RECT 0.125 6.635 15.425 6.975 ;
      RECT 15.425 0.465 15.765 6.975 ;
      RECT 0.125 0.125 15.765 0.465 ;
      RECT 11.650 2.095 15.425 2.265 ;
    LAYER met1 ;
      RECT 5.235 1.055 5.495 2.325 ;
      RECT 6.955 1.515 7.215 2.325 ;
      RECT 8.675 1.515 8.935 2.325 ;
      RECT 10.395 1.055 10.655 2.325 ;
      RECT 6.955 2.660 7.215 5.125 ;
      RECT 8.675 2.660 8.935 5.125 ;
      RECT 5.235 2.660 5.495 5.585 ;
      RECT 10.395 2.660 10.655 5.585 ;
      RECT 3.515 2.660 3.775 6.045 ;
      RECT 4.375 2.660 4.635 6.045 ;
      RECT 6.095 2.660 6.355 6.045 ;
      RECT 7.815 2.660 8.075 6.045 ;
      RECT 9.535 2.660 9.795 6.045 ;
      RECT 11.255 2.660 11.515 6.045 ;
      RECT 12.115 2.660 12.375 6.045 ;
    LAYER met2 ;
      RECT 0.880 1.075 12.610 1.355 ;
      RECT 3.280 1.535 15.010 1.815 ;
      RECT 3.280 4.825 14.210 5.105 ;
      RECT 1.680 5.285 12.610 5.565 ;
      RECT 2.480 5.745 13.410 6.025 ;
  END
END pair_id

END LIBRARY
