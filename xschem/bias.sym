v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -120 100 -120 {}
L 4 80 -90 100 -90 {}
L 4 80 -60 100 -60 {}
L 4 80 -30 100 -30 {}
L 4 80 0 100 0 {}
L 4 80 30 100 30 {}
L 4 80 60 100 60 {}
L 4 80 90 100 90 {}
L 4 80 120 100 120 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=en dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=agc dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=ix dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=ix1 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=iy1 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=ilim dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vcp dir=out}
B 5 97.5 27.5 102.5 32.5 {name=vcn dir=out}
B 5 97.5 57.5 102.5 62.5 {name=vcm dir=out}
B 5 97.5 87.5 102.5 92.5 {name=vkick dir=out}
B 5 97.5 117.5 102.5 122.5 {name=vamp dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -30 -180 0 0 0.25 0.25 {}
T {@name} 10 165 0 0 0.2 0.2 {}
T {en} -75 -87 0 0 0.15 0.15 {}
T {agc} -75 -47 0 0 0.15 0.15 {}
T {ix} 75 -127 0 1 0.15 0.15 {}
T {ix1} 75 -97 0 1 0.15 0.15 {}
T {iy1} 75 -67 0 1 0.15 0.15 {}
T {ilim} 75 -37 0 1 0.15 0.15 {}
T {vcp} 75 -7 0 1 0.15 0.15 {}
T {vcn} 75 23 0 1 0.15 0.15 {}
T {vcm} 75 53 0 1 0.15 0.15 {}
T {vkick} 75 83 0 1 0.15 0.15 {}
T {vamp} 75 113 0 1 0.15 0.15 {}
T {vdd} 5 -137 0 0 0.15 0.15 {}
T {vss} 5 125 0 0 0.15 0.15 {}
