[target
f_min_mhz = 10
