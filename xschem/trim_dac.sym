v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 60 -130 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -130 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 80 -60 80 {}
L 4 60 0 80 0 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=itune dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=trim4 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=trim3 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=trim0 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=iy dir=out}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
T {@symname} -40 -160 0 0 0.25 0.25 {}
T {@name} 10 110 0 0 0.2 0.2 {}
T {itune} -55 -107 0 0 0.15 0.15 {}
T {trim4} -55 -67 0 0 0.15 0.15 {}
T {trim3} -55 -47 0 0 0.15 0.15 {}
T {trim2} -55 -27 0 0 0.15 0.15 {}
T {trim1} -55 -7 0 0 0.15 0.15 {}
T {trim0} -55 13 0 0 0.15 0.15 {}
T {en} -55 73 0 0 0.15 0.15 {}
T {iy} 40 -7 0 0 0.15 0.15 {}
T {vdd} 5 -127 0 0 0.15 0.15 {}
T {vss} 5 115 0 0 0.15 0.15 {}
