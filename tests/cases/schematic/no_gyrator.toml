# Sizing with the OTA table and no gyrator table

[ota]
ix_ua = 30.0
