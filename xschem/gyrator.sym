v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 80 -30 100 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -50 -30 -40 -30 {}
L 4 40 -30 50 -30 {}
A 4 -30 -30 10 0 180 {}
A 4 -10 -30 10 0 180 {}
A 4 10 -30 10 0 180 {}
A 4 30 -30 10 0 180 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=a dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=b dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ix dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=iy dir=in}
B 5 97.5 17.5 102.5 22.5 {name=vcp dir=in}
B 5 97.5 37.5 102.5 42.5 {name=vcn dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} 30 85 0 0 0.2 0.2 {}
T {a} -75 -40 0 0 0.15 0.15 {}
T {b} 68 -40 0 0 0.15 0.15 {}
T {vcm} -75 -7 0 0 0.15 0.15 {}
T {ix} -75 13 0 0 0.15 0.15 {}
T {iy} -75 33 0 0 0.15 0.15 {}
T {vcp} 55 13 0 0 0.15 0.15 {}
T {vcn} 55 33 0 0 0.15 0.15 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 42 0 0 0.15 0.15 {}
