# Gyrator sizing with the unit count given as text

[ota]
ix_ua = 30.0

[gyrator]
c_unit_side_um = 11.05
c_units = "eight"
