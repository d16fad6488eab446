nominal_pf = 2.0
span_pf = [0.5
clock_mhz = 1.0
