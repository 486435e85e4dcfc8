# Gyrator sizing with a fractional unit count

[ota]
ix_ua = 30.0

[gyrator]
c_unit_side_um = 11.05
c_units = 8.5
