v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=en dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=out dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vamp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vkick dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vcp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ilim dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=agc dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -30 -140 0 0 0.25 0.25 {}
T {@name} 10 105 0 0 0.2 0.2 {}
T {en} -75 -67 0 0 0.15 0.15 {}
T {out} -75 -47 0 0 0.15 0.15 {}
T {vamp} -75 -27 0 0 0.15 0.15 {}
T {vkick} -75 -7 0 0 0.15 0.15 {}
T {vcp} -75 13 0 0 0.15 0.15 {}
T {ilim} -75 33 0 0 0.15 0.15 {}
T {agc} 75 -7 0 1 0.15 0.15 {}
T {vdd} 5 -97 0 0 0.15 0.15 {}
T {vss} 5 85 0 0 0.15 0.15 {}
