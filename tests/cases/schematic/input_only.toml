# OTA sizing with the input group alone

[ota]
ix_ua = 30.0

[ota.resistor.re]
model = "sky130_fd_pr__res_xhigh_po_0p69"
w = 0.69
l = 5.25

[ota.device.input]
model = "sky130_fd_pr__nfet_01v8"
w = 5.0
l = 0.5
fingers = 2
