# Ideal OTAs: Gm proportional to IY, no excess phase, no output conductance, no capacitance

[ota]
ix_ua = 20.0

[characterization.tt]
iy_ua = [10.0, 40.0, 70.0, 100.0]
gm_us = [25.0, 100.0, 175.0, 250.0]
lag_10mhz_deg = [0.0, 0.0, 0.0, 0.0]
lag_20mhz_deg = [0.0, 0.0, 0.0, 0.0]
lag_30mhz_deg = [0.0, 0.0, 0.0, 0.0]
go_us = [0.0, 0.0, 0.0, 0.0]
ci_ff = [0.0, 0.0, 0.0, 0.0]
co_ff = [0.0, 0.0, 0.0, 0.0]
ix_ua = [20.0, 20.0, 20.0, 20.0]
capacitance_scale = 1.0
resistance_scale = 1.0

[tank]
c_pf = 1.6
c1_pf = 0.7
c2_pf = 0.7
wiring_fraction = 0.03
x_wiring_fraction = 0.03
