# OTA sizing with a finger count given as text

[ota]
ix_ua = 30.0

[ota.device.input]
model = "sky130_fd_pr__nfet_01v8"
w = 5.0
l = 0.5
fingers = "two"
