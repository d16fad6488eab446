# written for tests: the clock key is missing and a stray key is present
nominal_pf = 2.0
span_pf = 0.5
cycles = 1024
clock = 1.0
