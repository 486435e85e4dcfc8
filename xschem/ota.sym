v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -10 -60 -10 {}
L 4 80 0 100 0 {}
L 4 -80 30 -60 30 {}
L 4 -80 60 -60 60 {}
L 4 10 -80 10 -40 {}
L 4 10 40 10 80 {}
L 4 60 -50 60 -11 {}
L 4 60 50 60 11 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=ix dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=iy dir=in}
B 5 57.5 -52.5 62.5 -47.5 {name=vcp dir=in}
B 5 57.5 47.5 62.5 52.5 {name=vcn dir=in}
B 5 7.5 -82.5 12.5 -77.5 {name=vdd dir=inout}
B 5 7.5 77.5 12.5 82.5 {name=vss dir=inout}
T {@symname} -20 -110 0 0 0.25 0.25 {}
T {@name} 30 -60 0 0 0.2 0.2 {}
T {+} -55 -48 0 0 0.2 0.2 {}
T {-} -55 -18 0 0 0.2 0.2 {}
T {inp} -78 -55 0 0 0.15 0.15 {}
T {inn} -78 -25 0 0 0.15 0.15 {}
T {ix} -55 23 0 0 0.15 0.15 {}
T {iy} -55 53 0 0 0.15 0.15 {}
T {out} 82 -15 0 0 0.15 0.15 {}
T {vdd} 15 -78 0 0 0.15 0.15 {}
T {vss} 15 66 0 0 0.15 0.15 {}
T {vcp} 30 -58 0 0 0.15 0.15 {}
T {vcn} 30 42 0 0 0.15 0.15 {}
