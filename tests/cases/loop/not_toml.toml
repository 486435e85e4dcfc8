[tank]
c = 2e-12
c1 = 1e-12
c2 = 1e-12 1e-12
r = 20e3
cload = 0.0

[gyrator]
gm = 126e-6

[amplifier]
gm = 100e-6
