# cap_array, written by kirlo.views.lef from its drawn cell (make lef)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cap_array
  CLASS BLOCK ;
  FOREIGN cap_array ;
  ORIGIN 0 0 ;
  SIZE 88.210 BY 88.995 ;
  SYMMETRY X Y ;
  PIN top
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 25.905 20.195 32.825 23.155 ;
        RECT 34.425 20.195 41.345 23.155 ;
        RECT 42.945 20.195 49.865 23.155 ;
        RECT 51.465 20.195 58.385 23.155 ;
        RECT 17.385 31.690 24.305 34.650 ;
        RECT 25.905 31.690 32.825 34.650 ;
        RECT 30.595 27.115 31.595 31.690 ;
        RECT 25.905 24.155 32.825 27.115 ;
        RECT 34.425 31.690 41.345 34.650 ;
        RECT 39.115 27.115 40.115 31.690 ;
        RECT 34.425 24.155 41.345 27.115 ;
        RECT 42.945 31.690 49.865 34.650 ;
        RECT 47.635 27.115 48.635 31.690 ;
        RECT 42.945 24.155 49.865 27.115 ;
        RECT 51.465 31.690 58.385 34.650 ;
        RECT 56.155 27.115 57.155 31.690 ;
        RECT 51.465 24.155 58.385 27.115 ;
        RECT 59.985 31.690 66.905 34.650 ;
        RECT 64.675 27.115 65.675 31.690 ;
        RECT 25.905 23.155 59.985 24.155 ;
        RECT 59.985 20.195 66.905 27.115 ;
        RECT 17.385 43.185 24.305 46.145 ;
        RECT 22.075 38.610 23.075 43.185 ;
        RECT 17.385 35.650 24.305 38.610 ;
        RECT 25.905 43.185 32.825 46.145 ;
        RECT 30.595 38.610 31.595 43.185 ;
        RECT 25.905 35.650 32.825 38.610 ;
        RECT 34.425 43.185 41.345 46.145 ;
        RECT 39.115 38.610 40.115 43.185 ;
        RECT 34.425 35.650 41.345 38.610 ;
        RECT 42.945 43.185 49.865 46.145 ;
        RECT 47.635 38.610 48.635 43.185 ;
        RECT 42.945 35.650 49.865 38.610 ;
        RECT 51.465 43.185 58.385 46.145 ;
        RECT 56.155 38.610 57.155 43.185 ;
        RECT 51.465 35.650 58.385 38.610 ;
        RECT 59.985 43.185 66.905 46.145 ;
        RECT 64.675 38.610 65.675 43.185 ;
        RECT 59.985 35.650 66.905 38.610 ;
        RECT 17.385 54.680 24.305 57.640 ;
        RECT 22.075 50.105 23.075 54.680 ;
        RECT 17.385 47.145 24.305 50.105 ;
        RECT 25.905 54.680 32.825 57.640 ;
        RECT 30.595 50.105 31.595 54.680 ;
        RECT 25.905 47.145 32.825 50.105 ;
        RECT 34.425 54.680 41.345 57.640 ;
        RECT 39.115 50.105 40.115 54.680 ;
        RECT 34.425 47.145 41.345 50.105 ;
        RECT 42.945 54.680 49.865 57.640 ;
        RECT 47.635 50.105 48.635 54.680 ;
        RECT 42.945 47.145 49.865 50.105 ;
        RECT 51.465 54.680 58.385 57.640 ;
        RECT 56.155 50.105 57.155 54.680 ;
        RECT 51.465 47.145 58.385 50.105 ;
        RECT 59.985 54.680 66.905 57.640 ;
        RECT 64.675 50.105 65.675 54.680 ;
        RECT 59.985 47.145 66.905 50.105 ;
        RECT 17.385 58.640 24.305 61.600 ;
        RECT 17.385 46.145 68.505 47.145 ;
        RECT 17.385 57.640 68.505 58.640 ;
        RECT 68.505 54.680 75.425 61.600 ;
        RECT 73.195 50.105 74.195 54.680 ;
        RECT 68.505 43.185 75.425 50.105 ;
        RECT 73.195 38.610 74.195 43.185 ;
        RECT 17.385 34.650 68.505 35.650 ;
        RECT 68.505 31.690 75.425 38.610 ;
        RECT 25.905 66.175 32.825 69.135 ;
        RECT 30.595 61.600 31.595 66.175 ;
        RECT 25.905 58.640 32.825 61.600 ;
        RECT 34.425 66.175 41.345 69.135 ;
        RECT 39.115 61.600 40.115 66.175 ;
        RECT 34.425 58.640 41.345 61.600 ;
        RECT 42.945 66.175 49.865 69.135 ;
        RECT 47.635 61.600 48.635 66.175 ;
        RECT 42.945 58.640 49.865 61.600 ;
        RECT 51.465 66.175 58.385 69.135 ;
        RECT 56.155 61.600 57.155 66.175 ;
        RECT 51.465 58.640 58.385 61.600 ;
        RECT 25.905 70.135 32.825 73.095 ;
        RECT 34.425 70.135 41.345 73.095 ;
        RECT 42.945 70.135 49.865 73.095 ;
        RECT 51.465 70.135 58.385 73.095 ;
        RECT 25.905 69.135 59.985 70.135 ;
        RECT 59.985 66.175 66.905 73.095 ;
        RECT 64.675 61.600 65.675 66.175 ;
        RECT 59.985 58.640 66.905 61.600 ;
        RECT 50.415 70.135 50.915 86.730 ;
    END
  END top
  PIN c0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.765 41.795 7.165 42.495 ;
    END
  END c0
  PIN c1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.865 18.530 6.265 64.840 ;
    END
  END c1
  PIN c2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.965 18.070 5.365 64.380 ;
    END
  END c2
  PIN c3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.065 29.105 4.465 52.425 ;
    END
  END c3
  PIN c4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.165 17.150 3.565 63.460 ;
    END
  END c4
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.465 0.465 42.495 ;
        RECT 1.065 1.065 87.145 42.495 ;
        RECT 42.105 0.465 46.105 1.065 ;
        RECT 1.065 46.495 87.145 87.930 ;
        RECT 0.125 46.495 0.465 88.530 ;
        RECT 0.125 88.530 88.085 88.870 ;
        RECT 87.745 0.465 88.085 88.530 ;
        RECT 0.125 0.125 88.085 0.465 ;
        RECT 0.125 42.495 87.745 46.495 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.465 0.465 88.530 ;
      RECT 0.125 88.530 88.085 88.870 ;
      RECT 87.745 0.465 88.085 88.530 ;
      RECT 0.125 0.125 88.085 0.465 ;
    LAYER met2 ;
      RECT 1.065 1.065 2.665 2.665 ;
      RECT 85.545 1.065 87.145 2.665 ;
      RECT 7.905 7.980 84.905 8.260 ;
      RECT 3.180 17.175 53.380 17.455 ;
      RECT 4.980 18.095 61.900 18.375 ;
      RECT 5.880 18.555 36.340 18.835 ;
      RECT 7.905 19.475 84.905 19.755 ;
      RECT 3.180 28.670 70.420 28.950 ;
      RECT 4.080 29.130 61.900 29.410 ;
      RECT 4.980 29.590 53.380 29.870 ;
      RECT 7.905 30.970 84.905 31.250 ;
      RECT 3.180 40.165 70.420 40.445 ;
      RECT 4.080 40.625 61.900 40.905 ;
      RECT 6.780 42.005 44.860 42.285 ;
      RECT 7.905 42.465 84.905 42.745 ;
      RECT 3.180 51.660 61.900 51.940 ;
      RECT 4.080 52.120 70.420 52.400 ;
      RECT 4.980 52.580 36.340 52.860 ;
      RECT 7.905 53.960 84.905 54.240 ;
      RECT 3.180 63.155 61.900 63.435 ;
      RECT 4.980 64.075 27.820 64.355 ;
      RECT 5.880 64.535 53.380 64.815 ;
      RECT 7.905 65.455 84.905 65.735 ;
      RECT 7.905 76.950 84.905 77.230 ;
      RECT 1.065 86.330 2.665 87.930 ;
      RECT 85.545 86.330 87.145 87.930 ;
    LAYER met3 ;
      RECT 1.065 1.065 2.665 2.665 ;
      RECT 85.545 1.065 87.145 2.665 ;
      RECT 10.395 7.955 10.795 8.560 ;
      RECT 8.725 8.560 15.925 15.760 ;
      RECT 18.915 7.955 19.315 8.560 ;
      RECT 17.245 8.560 24.445 15.760 ;
      RECT 27.435 7.955 27.835 8.560 ;
      RECT 25.765 8.560 32.965 15.760 ;
      RECT 35.955 7.955 36.355 8.560 ;
      RECT 34.285 8.560 41.485 15.760 ;
      RECT 44.475 7.955 44.875 8.560 ;
      RECT 42.805 8.560 50.005 15.760 ;
      RECT 52.995 7.955 53.395 8.560 ;
      RECT 51.325 8.560 58.525 15.760 ;
      RECT 61.515 7.955 61.915 8.560 ;
      RECT 59.845 8.560 67.045 15.760 ;
      RECT 70.035 7.955 70.435 8.560 ;
      RECT 68.365 8.560 75.565 15.760 ;
      RECT 78.555 7.955 78.955 8.560 ;
      RECT 76.885 8.560 84.085 15.760 ;
      RECT 10.395 19.450 10.795 20.055 ;
      RECT 8.725 20.055 15.925 27.255 ;
      RECT 18.915 19.450 19.315 20.055 ;
      RECT 17.245 20.055 24.445 27.255 ;
      RECT 27.435 17.150 27.835 20.055 ;
      RECT 25.765 20.055 32.965 27.255 ;
      RECT 35.955 18.530 36.355 20.055 ;
      RECT 34.285 20.055 41.485 27.255 ;
      RECT 44.475 17.150 44.875 20.055 ;
      RECT 42.805 20.055 50.005 27.255 ;
      RECT 52.995 17.150 53.395 20.055 ;
      RECT 51.325 20.055 58.525 27.255 ;
      RECT 61.515 18.070 61.915 20.055 ;
      RECT 59.845 20.055 67.045 27.255 ;
      RECT 70.035 19.450 70.435 20.055 ;
      RECT 68.365 20.055 75.565 27.255 ;
      RECT 78.555 19.450 78.955 20.055 ;
      RECT 76.885 20.055 84.085 27.255 ;
      RECT 10.395 30.945 10.795 31.550 ;
      RECT 8.725 31.550 15.925 38.750 ;
      RECT 18.915 29.105 19.315 31.550 ;
      RECT 17.245 31.550 24.445 38.750 ;
      RECT 27.435 28.645 27.835 31.550 ;
      RECT 25.765 31.550 32.965 38.750 ;
      RECT 35.955 28.645 36.355 31.550 ;
      RECT 34.285 31.550 41.485 38.750 ;
      RECT 44.475 28.645 44.875 31.550 ;
      RECT 42.805 31.550 50.005 38.750 ;
      RECT 52.995 29.565 53.395 31.550 ;
      RECT 51.325 31.550 58.525 38.750 ;
      RECT 61.515 29.105 61.915 31.550 ;
      RECT 59.845 31.550 67.045 38.750 ;
      RECT 70.035 28.645 70.435 31.550 ;
      RECT 68.365 31.550 75.565 38.750 ;
      RECT 78.555 30.945 78.955 31.550 ;
      RECT 76.885 31.550 84.085 38.750 ;
      RECT 10.395 42.440 10.795 43.045 ;
      RECT 8.725 43.045 15.925 50.245 ;
      RECT 18.915 40.140 19.315 43.045 ;
      RECT 17.245 43.045 24.445 50.245 ;
      RECT 27.435 40.600 27.835 43.045 ;
      RECT 25.765 43.045 32.965 50.245 ;
      RECT 35.955 40.600 36.355 43.045 ;
      RECT 34.285 43.045 41.485 50.245 ;
      RECT 44.475 41.980 44.875 43.045 ;
      RECT 42.805 43.045 50.005 50.245 ;
      RECT 52.995 40.600 53.395 43.045 ;
      RECT 51.325 43.045 58.525 50.245 ;
      RECT 61.515 40.600 61.915 43.045 ;
      RECT 59.845 43.045 67.045 50.245 ;
      RECT 70.035 40.140 70.435 43.045 ;
      RECT 68.365 43.045 75.565 50.245 ;
      RECT 78.555 42.440 78.955 43.045 ;
      RECT 76.885 43.045 84.085 50.245 ;
      RECT 10.395 53.935 10.795 54.540 ;
      RECT 8.725 54.540 15.925 61.740 ;
      RECT 18.915 51.635 19.315 54.540 ;
      RECT 17.245 54.540 24.445 61.740 ;
      RECT 27.435 52.095 27.835 54.540 ;
      RECT 25.765 54.540 32.965 61.740 ;
      RECT 35.955 52.555 36.355 54.540 ;
      RECT 34.285 54.540 41.485 61.740 ;
      RECT 44.475 51.635 44.875 54.540 ;
      RECT 42.805 54.540 50.005 61.740 ;
      RECT 52.995 51.635 53.395 54.540 ;
      RECT 51.325 54.540 58.525 61.740 ;
      RECT 61.515 51.635 61.915 54.540 ;
      RECT 59.845 54.540 67.045 61.740 ;
      RECT 70.035 52.095 70.435 54.540 ;
      RECT 68.365 54.540 75.565 61.740 ;
      RECT 78.555 53.935 78.955 54.540 ;
      RECT 76.885 54.540 84.085 61.740 ;
      RECT 10.395 65.430 10.795 66.035 ;
      RECT 8.725 66.035 15.925 73.235 ;
      RECT 18.915 65.430 19.315 66.035 ;
      RECT 17.245 66.035 24.445 73.235 ;
      RECT 27.435 64.050 27.835 66.035 ;
      RECT 25.765 66.035 32.965 73.235 ;
      RECT 35.955 63.130 36.355 66.035 ;
      RECT 34.285 66.035 41.485 73.235 ;
      RECT 44.475 63.130 44.875 66.035 ;
      RECT 42.805 66.035 50.005 73.235 ;
      RECT 52.995 64.510 53.395 66.035 ;
      RECT 51.325 66.035 58.525 73.235 ;
      RECT 61.515 63.130 61.915 66.035 ;
      RECT 59.845 66.035 67.045 73.235 ;
      RECT 70.035 65.430 70.435 66.035 ;
      RECT 68.365 66.035 75.565 73.235 ;
      RECT 78.555 65.430 78.955 66.035 ;
      RECT 76.885 66.035 84.085 73.235 ;
      RECT 10.395 76.925 10.795 77.530 ;
      RECT 8.725 77.530 15.925 84.730 ;
      RECT 18.915 76.925 19.315 77.530 ;
      RECT 17.245 77.530 24.445 84.730 ;
      RECT 27.435 76.925 27.835 77.530 ;
      RECT 25.765 77.530 32.965 84.730 ;
      RECT 35.955 76.925 36.355 77.530 ;
      RECT 34.285 77.530 41.485 84.730 ;
      RECT 44.475 76.925 44.875 77.530 ;
      RECT 42.805 77.530 50.005 84.730 ;
      RECT 52.995 76.925 53.395 77.530 ;
      RECT 51.325 77.530 58.525 84.730 ;
      RECT 61.515 76.925 61.915 77.530 ;
      RECT 59.845 77.530 67.045 84.730 ;
      RECT 70.035 76.925 70.435 77.530 ;
      RECT 68.365 77.530 75.565 84.730 ;
      RECT 78.555 76.925 78.955 77.530 ;
      RECT 76.885 77.530 84.085 84.730 ;
      RECT 1.065 86.330 2.665 87.930 ;
      RECT 85.545 86.330 87.145 87.930 ;
    LAYER met4 ;
      RECT 1.065 1.065 2.665 2.665 ;
      RECT 85.545 1.065 87.145 2.665 ;
      RECT 8.865 8.700 15.785 15.620 ;
      RECT 17.385 8.700 24.305 15.620 ;
      RECT 25.905 8.700 32.825 15.620 ;
      RECT 34.425 8.700 41.345 15.620 ;
      RECT 42.945 8.700 49.865 15.620 ;
      RECT 51.465 8.700 58.385 15.620 ;
      RECT 59.985 8.700 66.905 15.620 ;
      RECT 68.505 8.700 75.425 15.620 ;
      RECT 77.025 8.700 83.945 15.620 ;
      RECT 8.865 20.195 15.785 27.115 ;
      RECT 17.385 20.195 24.305 27.115 ;
      RECT 68.505 20.195 75.425 27.115 ;
      RECT 77.025 20.195 83.945 27.115 ;
      RECT 8.865 31.690 15.785 38.610 ;
      RECT 77.025 31.690 83.945 38.610 ;
      RECT 8.865 43.185 15.785 50.105 ;
      RECT 77.025 43.185 83.945 50.105 ;
      RECT 8.865 54.680 15.785 61.600 ;
      RECT 77.025 54.680 83.945 61.600 ;
      RECT 8.865 66.175 15.785 73.095 ;
      RECT 17.385 66.175 24.305 73.095 ;
      RECT 68.505 66.175 75.425 73.095 ;
      RECT 77.025 66.175 83.945 73.095 ;
      RECT 8.865 77.670 15.785 84.590 ;
      RECT 17.385 77.670 24.305 84.590 ;
      RECT 25.905 77.670 32.825 84.590 ;
      RECT 34.425 77.670 41.345 84.590 ;
      RECT 42.945 77.670 49.865 84.590 ;
      RECT 51.465 77.670 58.385 84.590 ;
      RECT 59.985 77.670 66.905 84.590 ;
      RECT 68.505 77.670 75.425 84.590 ;
      RECT 77.025 77.670 83.945 84.590 ;
      RECT 1.065 86.330 2.665 87.930 ;
      RECT 85.545 86.330 87.145 87.930 ;
    LAYER met5 ;
      RECT 1.065 85.730 48.865 87.930 ;
      RECT 52.465 1.065 87.145 87.930 ;
      RECT 1.065 1.065 52.465 85.730 ;
  END
END cap_array

END LIBRARY
