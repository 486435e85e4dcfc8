# Gyrator sizing without the unit side

[ota]
ix_ua = 30.0

[gyrator]
c_units = 8
