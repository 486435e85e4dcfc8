v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
A 4 20 -60 10 0 180 {}
A 4 40 -60 10 180 180 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=en dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=itune dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim4 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=trim3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=trim2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=trim1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=trim0 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -30 -160 0 0 0.25 0.25 {}
T {@name} 10 125 0 0 0.2 0.2 {}
T {en} -75 -87 0 0 0.15 0.15 {}
T {itune} -75 -47 0 0 0.15 0.15 {}
T {trim4} -75 -7 0 0 0.15 0.15 {}
T {trim3} -75 13 0 0 0.15 0.15 {}
T {trim2} -75 33 0 0 0.15 0.15 {}
T {trim1} -75 53 0 0 0.15 0.15 {}
T {trim0} -75 73 0 0 0.15 0.15 {}
T {out} 75 -7 0 1 0.15 0.15 {}
T {vdd} 5 -117 0 0 0.15 0.15 {}
T {vss} 5 105 0 0 0.15 0.15 {}
