# Robgyra VCO sizing target

[target]
f_min_mhz = 10.0
f_max_mhz = 30.0
f_center_mhz = 20.0
vdd = 1.8
load_ff = 50.0
amplitude_vpp = [0.2, 0.3]
supply_current_ma = 1.5
startup_us = 2.0
corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Tank and gyrator capacitors
[tank]
c1_pf = "one"
c1_units = 4
wiring_fraction = 0.03

# Frequency spread before trim, as fractions
[spread]
gm = 0.04
parasitic = 0.02
mismatch = 0.02
margin = 0.03

# Trim DAC gain (N0 + code)/ND
[trim]
n0 = 58
nd = 72
codes = 32
bench_code = 16
nominal_code = 14

# OTA operating choices
[ota]
ix_ua = 30.0
input_range_v = 0.25
vcm = 1.0
rd_drop_v = 0.3
input_gm_re = 5.0
input_length_um = 0.5
gain_length_um = 0.25
gain_inversion_max = 0.2
tail_length_um = 1.0
tail_gm_id = 16.0
mirror_length_um = 0.5
mirror_gm_id = 8.0
fold_length_um = 1.0
fold_gm_id = 8.0
correction_ratio = 40.0

# Amplifier OTA a1
[amplifier]
r_kohm = 20.0
gm1_r = 2.5
