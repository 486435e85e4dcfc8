# Gyrator sizing given as a number in place of a table

gyrator = 8

[ota]
ix_ua = 30.0
