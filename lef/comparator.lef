# comparator, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO comparator
  CLASS BLOCK ;
  FOREIGN comparator ;
  ORIGIN 0 0 ;
  SIZE 46.930 BY 55.730 ;
  SYMMETRY X Y ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.065 1.665 8.465 10.880 ;
      LAYER met4 ;
        RECT 19.265 0.865 20.465 1.265 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 38.465 1.665 38.865 10.880 ;
      LAYER met4 ;
        RECT 26.465 0.865 27.665 1.265 ;
    END
  END inn
  PIN latch
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 20.065 4.330 20.465 5.265 ;
        RECT 14.465 21.525 14.865 26.195 ;
        RECT 32.065 21.525 32.465 26.195 ;
      LAYER met4 ;
        RECT 22.465 0.865 24.465 1.265 ;
    END
  END latch
  PIN dout
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.865 35.640 9.265 36.465 ;
        RECT 36.865 38.270 37.265 38.970 ;
        RECT 19.265 48.050 19.665 49.300 ;
        RECT 26.465 50.465 26.865 51.195 ;
      LAYER met4 ;
        RECT 13.665 0.865 14.865 1.265 ;
    END
  END dout
  PIN doutb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.665 38.270 10.065 38.970 ;
        RECT 37.665 35.640 38.065 36.465 ;
        RECT 20.065 50.465 20.465 51.195 ;
        RECT 27.265 48.050 27.665 49.300 ;
      LAYER met4 ;
        RECT 32.065 0.865 33.265 1.265 ;
    END
  END doutb
  PIN vdda
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.725 32.055 14.065 36.275 ;
        RECT 13.725 36.275 32.865 36.615 ;
        RECT 32.865 32.055 33.205 36.615 ;
        RECT 13.725 31.715 33.205 32.055 ;
        RECT 7.520 21.125 7.860 26.595 ;
        RECT 7.520 26.595 16.065 26.935 ;
        RECT 16.065 21.125 16.405 26.935 ;
        RECT 7.520 20.785 16.405 21.125 ;
        RECT 30.525 21.125 30.865 26.595 ;
        RECT 30.525 26.595 39.070 26.935 ;
        RECT 39.070 21.125 39.410 26.935 ;
        RECT 30.525 20.785 39.410 21.125 ;
        RECT 11.520 40.755 11.860 51.595 ;
        RECT 11.520 51.595 22.005 51.935 ;
        RECT 21.665 40.755 22.005 51.595 ;
        RECT 11.520 40.415 22.005 40.755 ;
        RECT 24.925 40.755 25.265 51.595 ;
        RECT 24.925 51.595 35.410 51.935 ;
        RECT 35.070 40.755 35.410 51.595 ;
        RECT 24.925 40.415 35.410 40.755 ;
      LAYER met3 ;
        RECT 15.265 34.900 15.665 35.665 ;
        RECT 31.265 34.900 31.665 35.665 ;
      LAYER met4 ;
        RECT 16.065 0.865 17.265 1.265 ;
    END
  END vdda
  PIN vss
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.465 0.465 55.265 ;
        RECT 0.125 55.265 46.805 55.605 ;
        RECT 46.465 0.465 46.805 55.265 ;
        RECT 0.125 0.125 46.805 0.465 ;
        RECT 18.525 3.930 18.865 7.990 ;
        RECT 18.525 7.990 25.950 8.330 ;
        RECT 25.950 3.930 26.290 8.330 ;
        RECT 18.525 3.590 26.290 3.930 ;
        RECT 7.325 9.320 7.665 19.740 ;
        RECT 7.325 19.740 39.265 20.080 ;
        RECT 39.265 9.320 39.605 20.080 ;
        RECT 7.325 8.980 39.605 9.320 ;
        RECT 17.725 21.070 18.065 30.670 ;
        RECT 17.725 30.670 28.865 31.010 ;
        RECT 28.865 21.070 29.205 31.010 ;
        RECT 17.725 20.730 29.205 21.070 ;
        RECT 2.895 28.070 3.235 39.370 ;
        RECT 2.895 39.370 12.405 39.710 ;
        RECT 12.065 28.070 12.405 39.370 ;
        RECT 2.895 27.730 12.405 28.070 ;
        RECT 34.525 28.070 34.865 39.370 ;
        RECT 34.525 39.370 44.035 39.710 ;
        RECT 43.695 28.070 44.035 39.370 ;
        RECT 34.525 27.730 44.035 28.070 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 22.790 5.100 24.140 5.270 ;
      RECT 23.380 5.525 23.550 6.535 ;
      RECT 18.865 5.100 22.340 5.270 ;
      RECT 18.525 3.930 18.865 7.990 ;
      RECT 18.525 7.990 25.950 8.330 ;
      RECT 25.950 3.930 26.290 8.330 ;
      RECT 18.525 3.590 26.290 3.930 ;
      RECT 24.590 5.100 25.950 5.270 ;
      RECT 23.380 11.450 23.550 17.560 ;
      RECT 7.665 10.950 12.410 11.120 ;
      RECT 7.325 9.320 7.665 19.740 ;
      RECT 7.325 19.740 39.265 20.080 ;
      RECT 39.265 9.320 39.605 20.080 ;
      RECT 7.325 8.980 39.605 9.320 ;
      RECT 34.520 10.950 39.265 11.120 ;
      RECT 23.300 22.970 23.630 23.140 ;
      RECT 23.300 28.600 23.630 28.770 ;
      RECT 17.725 21.070 18.065 21.660 ;
      RECT 20.370 21.830 20.540 22.465 ;
      RECT 21.230 21.830 21.400 22.465 ;
      RECT 22.090 21.830 22.260 22.465 ;
      RECT 22.950 21.830 23.120 22.465 ;
      RECT 23.810 21.830 23.980 22.465 ;
      RECT 24.670 21.830 24.840 22.465 ;
      RECT 25.530 21.830 25.700 22.465 ;
      RECT 26.390 21.830 26.560 22.465 ;
      RECT 18.065 28.600 21.050 28.770 ;
      RECT 18.065 22.970 21.050 23.140 ;
      RECT 17.725 21.830 18.065 29.910 ;
      RECT 20.370 29.275 20.540 29.910 ;
      RECT 21.230 29.275 21.400 29.910 ;
      RECT 22.090 29.275 22.260 29.910 ;
      RECT 22.950 29.275 23.120 29.910 ;
      RECT 23.810 29.275 23.980 29.910 ;
      RECT 24.670 29.275 24.840 29.910 ;
      RECT 25.530 29.275 25.700 29.910 ;
      RECT 26.390 29.275 26.560 29.910 ;
      RECT 17.725 30.080 18.065 30.670 ;
      RECT 25.880 28.600 28.865 28.770 ;
      RECT 17.725 29.910 28.865 30.080 ;
      RECT 17.725 30.670 28.865 31.010 ;
      RECT 28.865 21.070 29.205 31.010 ;
      RECT 17.725 20.730 29.205 21.070 ;
      RECT 17.725 21.660 28.865 21.830 ;
      RECT 25.880 22.970 28.865 23.140 ;
      RECT 23.380 33.975 23.550 34.305 ;
      RECT 14.065 33.500 17.850 33.670 ;
      RECT 13.725 32.055 14.065 36.275 ;
      RECT 13.725 36.275 32.865 36.615 ;
      RECT 32.865 32.055 33.205 36.615 ;
      RECT 13.725 31.715 33.205 32.055 ;
      RECT 29.080 33.500 32.865 33.670 ;
      RECT 3.235 38.030 4.520 38.200 ;
      RECT 3.235 34.240 4.520 34.410 ;
      RECT 3.235 32.570 4.520 32.740 ;
      RECT 3.235 29.240 4.520 29.410 ;
      RECT 2.895 28.070 3.235 39.370 ;
      RECT 5.610 34.240 12.065 34.410 ;
      RECT 5.610 38.030 12.065 38.200 ;
      RECT 2.895 39.370 12.405 39.710 ;
      RECT 12.065 28.070 12.405 39.370 ;
      RECT 2.895 27.730 12.405 28.070 ;
      RECT 5.610 29.240 12.065 29.410 ;
      RECT 5.610 32.570 12.065 32.740 ;
      RECT 34.865 32.570 41.320 32.740 ;
      RECT 34.865 38.030 41.320 38.200 ;
      RECT 34.865 29.240 41.320 29.410 ;
      RECT 34.525 28.070 34.865 39.370 ;
      RECT 34.865 34.240 41.320 34.410 ;
      RECT 42.410 34.240 43.695 34.410 ;
      RECT 42.410 38.030 43.695 38.200 ;
      RECT 34.525 39.370 44.035 39.710 ;
      RECT 43.695 28.070 44.035 39.370 ;
      RECT 34.525 27.730 44.035 28.070 ;
      RECT 42.410 29.240 43.695 29.410 ;
      RECT 42.410 32.570 43.695 32.740 ;
      RECT 0.125 0.465 0.465 55.265 ;
      RECT 0.125 55.265 46.805 55.605 ;
      RECT 46.465 0.465 46.805 55.265 ;
      RECT 0.125 0.125 46.805 0.465 ;
      RECT 40.715 29.715 40.885 30.045 ;
      RECT 41.425 29.715 41.595 30.045 ;
      RECT 42.135 29.715 42.305 30.045 ;
      RECT 42.845 29.715 43.015 30.045 ;
      RECT 24.670 27.965 24.840 28.295 ;
      RECT 40.715 31.935 40.885 32.265 ;
      RECT 41.425 31.935 41.595 32.265 ;
      RECT 42.135 31.935 42.305 32.265 ;
      RECT 42.845 31.935 43.015 32.265 ;
      RECT 41.700 32.570 42.030 32.740 ;
      RECT 23.640 33.500 26.010 33.670 ;
      RECT 26.360 33.500 28.730 33.670 ;
      RECT 25.530 27.965 25.700 28.295 ;
      RECT 24.740 33.975 24.910 34.305 ;
      RECT 26.100 33.975 26.270 34.305 ;
      RECT 27.460 33.975 27.630 34.305 ;
      RECT 28.820 33.975 28.990 34.305 ;
      RECT 30.180 33.975 30.350 34.305 ;
      RECT 41.700 34.240 42.030 34.410 ;
      RECT 40.715 34.715 40.885 35.045 ;
      RECT 41.425 34.715 41.595 35.045 ;
      RECT 42.135 34.715 42.305 35.045 ;
      RECT 42.845 34.715 43.015 35.045 ;
      RECT 26.390 27.965 26.560 28.295 ;
      RECT 40.715 37.395 40.885 37.725 ;
      RECT 41.425 37.395 41.595 37.725 ;
      RECT 42.135 37.395 42.305 37.725 ;
      RECT 42.845 37.395 43.015 37.725 ;
      RECT 41.700 38.030 42.030 38.200 ;
      RECT 23.810 27.965 23.980 28.295 ;
      RECT 24.080 28.600 25.430 28.770 ;
      RECT 31.760 41.925 32.770 42.095 ;
      RECT 30.140 42.400 30.310 42.730 ;
      RECT 31.500 42.400 31.670 42.730 ;
      RECT 32.860 42.400 33.030 42.730 ;
      RECT 34.220 42.400 34.390 42.730 ;
      RECT 30.140 44.620 30.310 44.950 ;
      RECT 31.500 44.620 31.670 44.950 ;
      RECT 32.860 44.620 33.030 44.950 ;
      RECT 34.220 44.620 34.390 44.950 ;
      RECT 31.760 45.255 32.770 45.425 ;
      RECT 31.760 46.925 32.770 47.095 ;
      RECT 30.140 47.400 30.310 47.730 ;
      RECT 31.500 47.400 31.670 47.730 ;
      RECT 32.860 47.400 33.030 47.730 ;
      RECT 34.220 47.400 34.390 47.730 ;
      RECT 30.140 49.620 30.310 49.950 ;
      RECT 31.500 49.620 31.670 49.950 ;
      RECT 32.860 49.620 33.030 49.950 ;
      RECT 34.220 49.620 34.390 49.950 ;
      RECT 31.760 50.255 32.770 50.425 ;
      RECT 25.265 45.255 31.410 45.425 ;
      RECT 25.265 50.255 31.410 50.425 ;
      RECT 25.265 41.925 31.410 42.095 ;
      RECT 24.925 40.755 25.265 51.595 ;
      RECT 25.265 46.925 31.410 47.095 ;
      RECT 33.120 46.925 35.070 47.095 ;
      RECT 33.120 50.255 35.070 50.425 ;
      RECT 24.925 51.595 35.410 51.935 ;
      RECT 35.070 40.755 35.410 51.595 ;
      RECT 24.925 40.415 35.410 40.755 ;
      RECT 33.120 41.925 35.070 42.095 ;
      RECT 33.120 45.255 35.070 45.425 ;
      RECT 41.700 29.240 42.030 29.410 ;
      RECT 5.335 37.395 5.505 37.725 ;
      RECT 6.045 37.395 6.215 37.725 ;
      RECT 6.045 29.715 6.215 30.045 ;
      RECT 18.200 33.500 20.570 33.670 ;
      RECT 20.920 33.500 23.290 33.670 ;
      RECT 22.950 27.965 23.120 28.295 ;
      RECT 4.900 38.030 5.230 38.200 ;
      RECT 21.500 28.600 22.850 28.770 ;
      RECT 16.580 33.975 16.750 34.305 ;
      RECT 17.940 33.975 18.110 34.305 ;
      RECT 14.160 41.925 15.170 42.095 ;
      RECT 19.300 33.975 19.470 34.305 ;
      RECT 12.540 42.400 12.710 42.730 ;
      RECT 13.900 42.400 14.070 42.730 ;
      RECT 15.260 42.400 15.430 42.730 ;
      RECT 16.620 42.400 16.790 42.730 ;
      RECT 20.660 33.975 20.830 34.305 ;
      RECT 22.020 33.975 22.190 34.305 ;
      RECT 20.370 27.965 20.540 28.295 ;
      RECT 21.230 27.965 21.400 28.295 ;
      RECT 12.540 44.620 12.710 44.950 ;
      RECT 13.900 44.620 14.070 44.950 ;
      RECT 15.260 44.620 15.430 44.950 ;
      RECT 16.620 44.620 16.790 44.950 ;
      RECT 4.900 29.240 5.230 29.410 ;
      RECT 3.915 31.935 4.085 32.265 ;
      RECT 4.625 31.935 4.795 32.265 ;
      RECT 5.335 31.935 5.505 32.265 ;
      RECT 14.160 45.255 15.170 45.425 ;
      RECT 4.900 34.240 5.230 34.410 ;
      RECT 14.160 46.925 15.170 47.095 ;
      RECT 6.045 31.935 6.215 32.265 ;
      RECT 12.540 47.400 12.710 47.730 ;
      RECT 13.900 47.400 14.070 47.730 ;
      RECT 15.260 47.400 15.430 47.730 ;
      RECT 16.620 47.400 16.790 47.730 ;
      RECT 3.915 34.715 4.085 35.045 ;
      RECT 4.625 34.715 4.795 35.045 ;
      RECT 5.335 34.715 5.505 35.045 ;
      RECT 6.045 34.715 6.215 35.045 ;
      RECT 12.540 49.620 12.710 49.950 ;
      RECT 13.900 49.620 14.070 49.950 ;
      RECT 15.260 49.620 15.430 49.950 ;
      RECT 16.620 49.620 16.790 49.950 ;
      RECT 22.090 27.965 22.260 28.295 ;
      RECT 3.915 29.715 4.085 30.045 ;
      RECT 4.625 29.715 4.795 30.045 ;
      RECT 5.335 29.715 5.505 30.045 ;
      RECT 14.160 50.255 15.170 50.425 ;
      RECT 4.900 32.570 5.230 32.740 ;
      RECT 11.860 45.255 13.810 45.425 ;
      RECT 11.860 50.255 13.810 50.425 ;
      RECT 11.860 41.925 13.810 42.095 ;
      RECT 11.520 40.755 11.860 51.595 ;
      RECT 11.860 46.925 13.810 47.095 ;
      RECT 15.520 46.925 21.665 47.095 ;
      RECT 15.520 50.255 21.665 50.425 ;
      RECT 11.520 51.595 22.005 51.935 ;
      RECT 21.665 40.755 22.005 51.595 ;
      RECT 11.520 40.415 22.005 40.755 ;
      RECT 15.520 41.925 21.665 42.095 ;
      RECT 15.520 45.255 21.665 45.425 ;
      RECT 3.915 37.395 4.085 37.725 ;
      RECT 4.625 37.395 4.795 37.725 ;
      RECT 12.760 10.950 15.130 11.120 ;
      RECT 20.370 23.445 20.540 23.775 ;
      RECT 21.230 23.445 21.400 23.775 ;
      RECT 22.090 23.445 22.260 23.775 ;
      RECT 22.950 23.445 23.120 23.775 ;
      RECT 8.540 24.805 8.710 25.135 ;
      RECT 9.900 24.805 10.070 25.135 ;
      RECT 11.260 24.805 11.430 25.135 ;
      RECT 12.620 24.805 12.790 25.135 ;
      RECT 10.160 25.440 11.170 25.610 ;
      RECT 7.860 25.440 9.810 25.610 ;
      RECT 7.860 22.110 9.810 22.280 ;
      RECT 7.520 21.125 7.860 26.595 ;
      RECT 11.520 25.440 16.065 25.610 ;
      RECT 7.520 26.595 16.065 26.935 ;
      RECT 16.065 21.125 16.405 26.935 ;
      RECT 7.520 20.785 16.405 21.125 ;
      RECT 11.520 22.110 16.065 22.280 ;
      RECT 15.480 10.950 17.850 11.120 ;
      RECT 18.200 10.950 20.570 11.120 ;
      RECT 20.920 10.950 23.290 11.120 ;
      RECT 11.140 11.450 11.310 17.560 ;
      RECT 12.500 11.450 12.670 17.560 ;
      RECT 13.860 11.450 14.030 17.560 ;
      RECT 15.220 11.450 15.390 17.560 ;
      RECT 16.580 11.450 16.750 17.560 ;
      RECT 17.940 11.450 18.110 17.560 ;
      RECT 19.300 11.450 19.470 17.560 ;
      RECT 20.660 11.450 20.830 17.560 ;
      RECT 22.020 11.450 22.190 17.560 ;
      RECT 21.660 5.525 21.830 6.535 ;
      RECT 22.520 5.525 22.690 6.535 ;
      RECT 10.160 22.110 11.170 22.280 ;
      RECT 8.540 22.585 8.710 22.915 ;
      RECT 9.900 22.585 10.070 22.915 ;
      RECT 11.260 22.585 11.430 22.915 ;
      RECT 12.620 22.585 12.790 22.915 ;
      RECT 21.500 22.970 22.850 23.140 ;
      RECT 34.260 11.450 34.430 17.560 ;
      RECT 35.620 11.450 35.790 17.560 ;
      RECT 29.080 10.950 31.450 11.120 ;
      RECT 34.140 24.805 34.310 25.135 ;
      RECT 35.500 24.805 35.670 25.135 ;
      RECT 36.860 24.805 37.030 25.135 ;
      RECT 38.220 24.805 38.390 25.135 ;
      RECT 31.800 10.950 34.170 11.120 ;
      RECT 35.760 25.440 36.770 25.610 ;
      RECT 35.760 22.110 36.770 22.280 ;
      RECT 30.865 22.110 35.410 22.280 ;
      RECT 30.525 21.125 30.865 26.595 ;
      RECT 30.865 25.440 35.410 25.610 ;
      RECT 37.120 25.440 39.070 25.610 ;
      RECT 30.525 26.595 39.070 26.935 ;
      RECT 39.070 21.125 39.410 26.935 ;
      RECT 30.525 20.785 39.410 21.125 ;
      RECT 37.120 22.110 39.070 22.280 ;
      RECT 25.100 5.525 25.270 6.535 ;
      RECT 24.240 5.525 24.410 6.535 ;
      RECT 23.640 10.950 26.010 11.120 ;
      RECT 26.360 10.950 28.730 11.120 ;
      RECT 34.140 22.585 34.310 22.915 ;
      RECT 35.500 22.585 35.670 22.915 ;
      RECT 36.860 22.585 37.030 22.915 ;
      RECT 38.220 22.585 38.390 22.915 ;
      RECT 24.740 11.450 24.910 17.560 ;
      RECT 26.100 11.450 26.270 17.560 ;
      RECT 24.080 22.970 25.430 23.140 ;
      RECT 27.460 11.450 27.630 17.560 ;
      RECT 28.820 11.450 28.990 17.560 ;
      RECT 30.180 11.450 30.350 17.560 ;
      RECT 31.540 11.450 31.710 17.560 ;
      RECT 23.810 23.445 23.980 23.775 ;
      RECT 24.670 23.445 24.840 23.775 ;
      RECT 25.530 23.445 25.700 23.775 ;
      RECT 26.390 23.445 26.560 23.775 ;
      RECT 32.900 11.450 33.070 17.560 ;
    LAYER met1 ;
      RECT 23.335 4.520 23.595 5.330 ;
      RECT 23.335 5.525 23.595 7.130 ;
      RECT 23.335 11.480 23.595 18.690 ;
      RECT 23.335 21.470 23.595 23.200 ;
      RECT 20.325 25.940 20.585 28.275 ;
      RECT 21.185 25.940 21.445 28.275 ;
      RECT 22.045 26.860 22.305 28.275 ;
      RECT 22.905 25.940 23.165 28.275 ;
      RECT 23.765 26.400 24.025 28.275 ;
      RECT 24.625 27.320 24.885 28.275 ;
      RECT 25.485 26.400 25.745 28.275 ;
      RECT 26.345 26.400 26.605 28.275 ;
      RECT 23.335 28.540 23.595 30.270 ;
      RECT 23.335 33.995 23.595 35.410 ;
      RECT 24.625 28.540 24.885 29.350 ;
      RECT 40.670 29.735 40.930 30.690 ;
      RECT 41.380 29.735 41.640 30.690 ;
      RECT 40.670 31.290 40.930 32.245 ;
      RECT 41.380 31.290 41.640 32.245 ;
      RECT 42.090 29.735 42.350 32.245 ;
      RECT 42.800 29.735 43.060 32.245 ;
      RECT 41.735 32.510 41.995 33.320 ;
      RECT 24.695 32.920 24.955 33.730 ;
      RECT 27.415 32.460 27.675 33.730 ;
      RECT 41.735 33.660 41.995 34.470 ;
      RECT 24.695 33.995 24.955 34.950 ;
      RECT 41.735 28.660 41.995 29.470 ;
      RECT 26.055 33.995 26.315 35.410 ;
      RECT 28.775 33.995 29.035 35.410 ;
      RECT 30.135 33.995 30.395 35.410 ;
      RECT 42.090 34.735 42.350 35.690 ;
      RECT 42.800 34.735 43.060 35.690 ;
      RECT 27.415 33.995 27.675 35.870 ;
      RECT 40.670 34.735 40.930 36.150 ;
      RECT 41.380 34.735 41.640 36.150 ;
      RECT 40.670 36.750 40.930 37.705 ;
      RECT 41.380 36.750 41.640 37.705 ;
      RECT 42.090 36.290 42.350 37.705 ;
      RECT 42.800 36.290 43.060 37.705 ;
      RECT 41.735 37.970 41.995 38.780 ;
      RECT 32.135 41.345 32.395 42.155 ;
      RECT 30.095 42.420 30.355 43.375 ;
      RECT 31.455 42.420 31.715 43.375 ;
      RECT 30.095 43.975 30.355 44.930 ;
      RECT 31.455 43.975 31.715 44.930 ;
      RECT 32.815 42.420 33.075 44.930 ;
      RECT 34.175 42.420 34.435 44.930 ;
      RECT 32.135 45.195 32.395 46.005 ;
      RECT 32.135 46.345 32.395 47.155 ;
      RECT 30.095 47.420 30.355 48.375 ;
      RECT 31.455 47.420 31.715 48.375 ;
      RECT 30.095 48.975 30.355 49.930 ;
      RECT 31.455 48.975 31.715 49.930 ;
      RECT 32.815 47.420 33.075 49.930 ;
      RECT 34.175 47.420 34.435 49.930 ;
      RECT 32.135 50.195 32.395 51.005 ;
      RECT 3.870 36.290 4.130 37.705 ;
      RECT 4.580 36.290 4.840 37.705 ;
      RECT 5.290 36.750 5.550 37.705 ;
      RECT 6.000 36.750 6.260 37.705 ;
      RECT 4.935 33.660 5.195 34.470 ;
      RECT 6.000 31.290 6.260 32.245 ;
      RECT 21.975 33.995 22.235 34.950 ;
      RECT 5.290 29.735 5.550 30.690 ;
      RECT 4.935 37.970 5.195 38.780 ;
      RECT 16.535 33.995 16.795 35.410 ;
      RECT 14.535 41.345 14.795 42.155 ;
      RECT 17.895 33.995 18.155 35.410 ;
      RECT 15.215 42.420 15.475 43.375 ;
      RECT 16.575 42.420 16.835 43.375 ;
      RECT 20.615 33.995 20.875 35.410 ;
      RECT 6.000 29.735 6.260 30.690 ;
      RECT 12.495 42.420 12.755 44.930 ;
      RECT 13.855 42.420 14.115 44.930 ;
      RECT 15.215 43.975 15.475 44.930 ;
      RECT 16.575 43.975 16.835 44.930 ;
      RECT 22.045 28.540 22.305 29.810 ;
      RECT 4.935 28.660 5.195 29.470 ;
      RECT 4.935 32.510 5.195 33.320 ;
      RECT 3.870 34.735 4.130 35.690 ;
      RECT 14.535 45.195 14.795 46.005 ;
      RECT 4.580 34.735 4.840 35.690 ;
      RECT 14.535 46.345 14.795 47.155 ;
      RECT 3.870 29.735 4.130 32.245 ;
      RECT 15.215 47.420 15.475 48.375 ;
      RECT 16.575 47.420 16.835 48.375 ;
      RECT 19.255 32.460 19.515 33.730 ;
      RECT 19.255 33.995 19.515 35.870 ;
      RECT 12.495 47.420 12.755 49.930 ;
      RECT 13.855 47.420 14.115 49.930 ;
      RECT 15.215 48.975 15.475 49.930 ;
      RECT 16.575 48.975 16.835 49.930 ;
      RECT 21.975 32.920 22.235 33.730 ;
      RECT 5.290 34.735 5.550 36.150 ;
      RECT 6.000 34.735 6.260 36.150 ;
      RECT 4.580 29.735 4.840 32.245 ;
      RECT 14.535 50.195 14.795 51.005 ;
      RECT 5.290 31.290 5.550 32.245 ;
      RECT 20.615 11.480 20.875 18.690 ;
      RECT 21.615 5.525 21.875 7.590 ;
      RECT 13.815 11.480 14.075 19.150 ;
      RECT 21.975 11.480 22.235 19.150 ;
      RECT 10.535 21.530 10.795 22.340 ;
      RECT 22.045 21.930 22.305 23.200 ;
      RECT 22.475 5.525 22.735 7.590 ;
      RECT 11.215 22.605 11.475 23.560 ;
      RECT 12.575 22.605 12.835 23.560 ;
      RECT 22.045 23.465 22.305 24.880 ;
      RECT 8.495 22.605 8.755 25.115 ;
      RECT 9.855 22.605 10.115 25.115 ;
      RECT 11.215 24.160 11.475 25.115 ;
      RECT 12.575 24.160 12.835 25.115 ;
      RECT 20.325 23.465 20.585 25.800 ;
      RECT 21.185 23.465 21.445 25.800 ;
      RECT 22.905 23.465 23.165 25.800 ;
      RECT 10.535 25.380 10.795 26.190 ;
      RECT 13.815 9.910 14.075 11.180 ;
      RECT 16.535 10.370 16.795 11.180 ;
      RECT 19.255 10.370 19.515 11.180 ;
      RECT 21.975 9.910 22.235 11.180 ;
      RECT 16.535 11.480 16.795 18.230 ;
      RECT 19.255 11.480 19.515 18.230 ;
      RECT 11.095 11.480 11.355 18.690 ;
      RECT 12.455 11.480 12.715 18.690 ;
      RECT 15.175 11.480 15.435 18.690 ;
      RECT 17.895 11.480 18.155 18.690 ;
      RECT 24.625 23.465 24.885 24.420 ;
      RECT 25.055 5.525 25.315 7.590 ;
      RECT 26.055 11.480 26.315 18.690 ;
      RECT 28.775 11.480 29.035 18.690 ;
      RECT 31.495 11.480 31.755 18.690 ;
      RECT 34.215 11.480 34.475 18.690 ;
      RECT 34.095 24.160 34.355 25.115 ;
      RECT 35.455 24.160 35.715 25.115 ;
      RECT 36.815 22.605 37.075 25.115 ;
      RECT 38.175 22.605 38.435 25.115 ;
      RECT 23.765 23.465 24.025 25.340 ;
      RECT 25.485 23.465 25.745 25.340 ;
      RECT 26.345 23.465 26.605 25.340 ;
      RECT 35.575 11.480 35.835 18.690 ;
      RECT 27.415 11.480 27.675 18.230 ;
      RECT 30.135 11.480 30.395 18.230 ;
      RECT 24.695 11.480 24.955 19.150 ;
      RECT 36.135 25.380 36.395 26.190 ;
      RECT 32.855 11.480 33.115 19.150 ;
      RECT 24.695 9.910 24.955 11.180 ;
      RECT 36.135 21.530 36.395 22.340 ;
      RECT 27.415 10.370 27.675 11.180 ;
      RECT 30.135 10.370 30.395 11.180 ;
      RECT 24.625 22.390 24.885 23.200 ;
      RECT 32.855 9.910 33.115 11.180 ;
      RECT 24.195 5.525 24.455 7.590 ;
      RECT 34.095 22.605 34.355 23.560 ;
      RECT 35.455 22.605 35.715 23.560 ;
    LAYER met2 ;
      RECT 23.265 3.560 23.665 3.960 ;
      RECT 20.080 4.540 25.550 4.820 ;
      RECT 19.280 6.830 25.550 7.110 ;
      RECT 18.535 7.290 26.280 7.570 ;
      RECT 23.265 8.950 23.665 9.350 ;
      RECT 8.080 9.930 36.070 10.210 ;
      RECT 10.860 10.390 38.850 10.670 ;
      RECT 10.860 17.930 38.050 18.210 ;
      RECT 9.680 18.390 37.250 18.670 ;
      RECT 8.880 18.850 36.070 19.130 ;
      RECT 23.265 20.700 23.665 21.100 ;
      RECT 10.465 20.755 10.865 21.155 ;
      RECT 36.065 20.755 36.465 21.155 ;
      RECT 17.735 21.490 29.195 21.770 ;
      RECT 8.260 21.550 14.850 21.830 ;
      RECT 32.080 21.550 38.670 21.830 ;
      RECT 20.090 21.950 28.450 22.230 ;
      RECT 18.480 22.410 26.840 22.690 ;
      RECT 8.260 23.260 15.650 23.540 ;
      RECT 31.280 23.260 38.670 23.540 ;
      RECT 7.530 23.720 16.395 24.000 ;
      RECT 30.535 23.720 39.400 24.000 ;
      RECT 20.090 24.120 28.450 24.400 ;
      RECT 8.260 24.180 14.050 24.460 ;
      RECT 32.880 24.180 38.670 24.460 ;
      RECT 18.480 24.580 26.840 24.860 ;
      RECT 20.090 25.040 27.650 25.320 ;
      RECT 19.280 25.500 26.840 25.780 ;
      RECT 8.260 25.890 14.850 26.170 ;
      RECT 32.080 25.890 38.670 26.170 ;
      RECT 20.090 25.960 27.650 26.240 ;
      RECT 19.280 26.420 26.840 26.700 ;
      RECT 20.090 26.880 28.450 27.160 ;
      RECT 18.480 27.340 26.840 27.620 ;
      RECT 4.865 27.700 5.265 28.100 ;
      RECT 41.665 27.700 42.065 28.100 ;
      RECT 3.635 28.680 10.850 28.960 ;
      RECT 36.080 28.680 43.295 28.960 ;
      RECT 20.090 29.050 28.450 29.330 ;
      RECT 18.480 29.510 26.840 29.790 ;
      RECT 17.735 29.970 29.195 30.250 ;
      RECT 3.635 30.390 7.650 30.670 ;
      RECT 39.280 30.390 43.295 30.670 ;
      RECT 2.905 30.850 12.395 31.130 ;
      RECT 34.535 30.850 44.025 31.130 ;
      RECT 3.635 31.310 8.450 31.590 ;
      RECT 38.480 31.310 43.295 31.590 ;
      RECT 23.265 31.685 23.665 32.085 ;
      RECT 16.300 32.480 32.450 32.760 ;
      RECT 14.480 32.940 30.630 33.220 ;
      RECT 3.635 33.020 7.650 33.300 ;
      RECT 39.280 33.020 43.295 33.300 ;
      RECT 3.635 33.680 8.450 33.960 ;
      RECT 38.480 33.680 43.295 33.960 ;
      RECT 16.300 34.650 32.450 34.930 ;
      RECT 15.280 35.110 31.650 35.390 ;
      RECT 3.635 35.390 11.650 35.670 ;
      RECT 35.280 35.390 43.295 35.670 ;
      RECT 14.480 35.570 30.630 35.850 ;
      RECT 3.635 35.850 9.250 36.130 ;
      RECT 37.680 35.850 43.295 36.130 ;
      RECT 2.905 36.310 12.395 36.590 ;
      RECT 34.535 36.310 44.025 36.590 ;
      RECT 3.635 36.770 11.650 37.050 ;
      RECT 35.280 36.770 43.295 37.050 ;
      RECT 3.635 38.480 10.050 38.760 ;
      RECT 36.880 38.480 43.295 38.760 ;
      RECT 14.465 40.385 14.865 40.785 ;
      RECT 32.065 40.385 32.465 40.785 ;
      RECT 12.260 41.365 21.250 41.645 ;
      RECT 25.680 41.365 34.670 41.645 ;
      RECT 12.260 43.075 18.050 43.355 ;
      RECT 28.880 43.075 34.670 43.355 ;
      RECT 11.530 43.535 21.995 43.815 ;
      RECT 24.935 43.535 35.400 43.815 ;
      RECT 12.260 43.995 18.850 44.275 ;
      RECT 28.080 43.995 34.670 44.275 ;
      RECT 12.260 45.705 18.050 45.985 ;
      RECT 28.880 45.705 34.670 45.985 ;
      RECT 12.260 46.365 18.850 46.645 ;
      RECT 28.080 46.365 34.670 46.645 ;
      RECT 12.260 48.075 19.650 48.355 ;
      RECT 27.280 48.075 34.670 48.355 ;
      RECT 11.530 48.535 21.995 48.815 ;
      RECT 24.935 48.535 35.400 48.815 ;
      RECT 12.260 48.995 19.650 49.275 ;
      RECT 27.280 48.995 34.670 49.275 ;
      RECT 12.260 50.705 20.450 50.985 ;
      RECT 26.480 50.705 34.670 50.985 ;
    LAYER met3 ;
      RECT 19.265 0.865 19.665 2.065 ;
      RECT 27.265 0.865 27.665 2.065 ;
      RECT 22.465 0.865 22.865 2.865 ;
      RECT 24.065 0.865 24.465 2.865 ;
      RECT 23.265 3.410 23.665 4.465 ;
      RECT 19.265 6.465 19.665 7.320 ;
      RECT 14.465 0.865 14.865 8.465 ;
      RECT 23.265 8.800 23.665 10.065 ;
      RECT 32.065 0.865 32.465 17.265 ;
      RECT 36.865 18.180 37.265 18.880 ;
      RECT 8.865 17.665 9.265 19.340 ;
      RECT 37.665 17.665 38.065 19.340 ;
      RECT 9.665 18.180 10.065 19.665 ;
      RECT 10.465 6.465 10.865 19.665 ;
      RECT 16.065 0.865 16.465 21.265 ;
      RECT 23.265 20.550 23.665 21.265 ;
      RECT 10.465 20.605 10.865 21.305 ;
      RECT 36.065 20.605 36.465 21.305 ;
      RECT 20.865 2.465 21.265 22.065 ;
      RECT 25.665 2.465 26.065 22.065 ;
      RECT 15.265 23.050 15.665 23.750 ;
      RECT 31.265 23.050 31.665 23.750 ;
      RECT 13.665 17.665 14.065 24.670 ;
      RECT 32.865 17.665 33.265 24.670 ;
      RECT 19.265 24.065 19.665 26.725 ;
      RECT 27.265 24.065 27.665 26.725 ;
      RECT 4.865 27.550 5.265 28.465 ;
      RECT 5.665 20.065 6.065 28.465 ;
      RECT 40.865 20.065 41.265 28.465 ;
      RECT 41.665 27.550 42.065 28.465 ;
      RECT 10.465 28.470 10.865 29.265 ;
      RECT 36.065 28.470 36.465 29.265 ;
      RECT 18.465 21.925 18.865 29.815 ;
      RECT 28.065 21.925 28.465 29.815 ;
      RECT 21.665 20.865 22.065 35.665 ;
      RECT 23.265 31.535 23.665 35.665 ;
      RECT 24.865 20.865 25.265 35.665 ;
      RECT 14.465 32.455 14.865 35.875 ;
      RECT 32.065 32.455 32.465 35.875 ;
      RECT 22.465 8.065 22.865 36.465 ;
      RECT 11.265 35.365 11.665 37.075 ;
      RECT 35.265 35.365 35.665 37.075 ;
      RECT 29.665 16.865 30.065 37.265 ;
      RECT 16.065 35.265 16.465 39.665 ;
      RECT 30.465 35.265 30.865 39.665 ;
      RECT 14.465 39.265 14.865 41.265 ;
      RECT 32.065 39.265 32.465 41.265 ;
      RECT 13.665 28.865 14.065 42.065 ;
      RECT 20.865 41.155 21.265 42.065 ;
      RECT 25.665 41.155 26.065 42.065 ;
      RECT 32.865 28.865 33.265 42.065 ;
      RECT 7.265 30.365 7.665 43.665 ;
      RECT 39.265 30.365 39.665 43.665 ;
      RECT 8.065 31.285 8.465 44.465 ;
      RECT 38.465 31.285 38.865 44.465 ;
      RECT 17.665 43.050 18.065 46.010 ;
      RECT 28.865 43.050 29.265 46.010 ;
      RECT 18.465 43.970 18.865 46.670 ;
      RECT 28.065 43.970 28.465 46.670 ;
      RECT 22.465 36.865 22.865 50.865 ;
      RECT 23.265 36.065 23.665 50.865 ;
    LAYER met4 ;
      RECT 8.065 1.665 19.665 2.065 ;
      RECT 27.265 1.665 38.865 2.065 ;
      RECT 20.865 2.465 22.865 2.865 ;
      RECT 24.065 2.465 26.065 2.865 ;
      RECT 20.065 4.865 21.265 5.265 ;
      RECT 10.465 6.465 19.665 6.865 ;
      RECT 14.465 8.065 22.865 8.465 ;
      RECT 29.665 16.865 32.465 17.265 ;
      RECT 8.865 17.665 14.065 18.065 ;
      RECT 32.865 17.665 38.065 18.065 ;
      RECT 9.665 19.265 10.865 19.665 ;
      RECT 5.665 20.065 41.265 20.465 ;
      RECT 10.465 20.865 22.065 21.265 ;
      RECT 24.865 20.865 36.465 21.265 ;
      RECT 14.465 21.665 32.465 22.065 ;
      RECT 15.265 23.265 18.865 23.665 ;
      RECT 28.065 23.265 31.665 23.665 ;
      RECT 13.665 24.065 19.665 24.465 ;
      RECT 27.265 24.065 33.265 24.465 ;
      RECT 4.865 28.065 6.065 28.465 ;
      RECT 40.865 28.065 42.065 28.465 ;
      RECT 10.465 28.865 18.865 29.265 ;
      RECT 28.065 28.865 36.465 29.265 ;
      RECT 13.665 32.865 14.865 33.265 ;
      RECT 32.065 32.865 33.265 33.265 ;
      RECT 15.265 35.265 31.665 35.665 ;
      RECT 8.865 36.065 23.665 36.465 ;
      RECT 29.665 36.065 38.065 36.465 ;
      RECT 22.465 36.865 30.065 37.265 ;
      RECT 9.665 38.465 22.865 38.865 ;
      RECT 23.265 38.465 37.265 38.865 ;
      RECT 14.465 39.265 16.465 39.665 ;
      RECT 30.465 39.265 32.465 39.665 ;
      RECT 13.665 41.665 21.265 42.065 ;
      RECT 25.665 41.665 33.265 42.065 ;
      RECT 7.265 43.265 18.065 43.665 ;
      RECT 28.865 43.265 39.665 43.665 ;
      RECT 8.065 44.065 18.865 44.465 ;
      RECT 28.065 44.065 38.865 44.465 ;
      RECT 19.265 48.065 23.665 48.465 ;
      RECT 22.465 48.865 27.665 49.265 ;
      RECT 20.065 50.465 22.865 50.865 ;
      RECT 23.265 50.465 26.865 50.865 ;
  END
END comparator

END LIBRARY
