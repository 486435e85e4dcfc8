v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC} -360 -960 0 0 0.8 0.8 {}
T {Sizes are read from the Tcl array trim_dac, which robgyra.schematic writes from design/sizing.toml.} -360 -880 0 0 0.3 0.3 {}
T {Ports} -360 -760 0 0 0.5 0.5 {}
T {Input mirror and cascode} 40 -820 0 0 0.5 0.5 {}
T {Binary and fixed legs} 760 -820 0 0 0.5 0.5 {}
T {Leg switches} 760 -420 0 0 0.5 0.5 {}
T {Enable, pfet mirror 1:4} 2360 -820 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -660 0 0 {name=p1 lab=itune}
C {devices/ipin.sym} -300 -620 0 0 {name=p2 lab=trim4}
C {devices/ipin.sym} -300 -580 0 0 {name=p3 lab=trim3}
C {devices/ipin.sym} -300 -540 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} -300 -500 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -300 -460 0 0 {name=p6 lab=trim0}
C {devices/ipin.sym} -300 -420 0 0 {name=p7 lab=en}
C {devices/opin.sym} -300 -380 0 0 {name=p8 lab=iy}
C {devices/iopin.sym} -300 -340 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 -300 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 -680 0 0 {name=Kin
L=tcleval($trim_dac(XKin,L))
W=tcleval($trim_dac(XKin,W))
nf=tcleval($trim_dac(XKin,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -710 0 1 {name=l1 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 160 -650 0 1 {name=l2 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 160 -680 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -680 0 0 {name=l4 sig_type=std_logic lab=itune}
C {sky130_fd_pr/nfet_01v8.sym} 400 -680 0 0 {name=Ksum
L=tcleval($trim_dac(XKsum,L))
W=tcleval($trim_dac(XKsum,W))
nf=tcleval($trim_dac(XKsum,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -710 0 1 {name=l5 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l6 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 420 -680 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -680 0 0 {name=l8 sig_type=std_logic lab=itune}
C {sky130_fd_pr/nfet_01v8.sym} 140 -480 0 0 {name=Min1
L=tcleval($trim_dac(XMin1,L))
W=tcleval($trim_dac(XMin1,W))
nf=tcleval($trim_dac(XMin1,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -510 0 1 {name=l9 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 160 -450 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -480 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -480 0 0 {name=l12 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 400 -480 0 0 {name=Min2
L=tcleval($trim_dac(XMin2,L))
W=tcleval($trim_dac(XMin2,W))
nf=tcleval($trim_dac(XMin2,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l13 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l16 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 140 -280 0 0 {name=Min3
L=tcleval($trim_dac(XMin3,L))
W=tcleval($trim_dac(XMin3,W))
nf=tcleval($trim_dac(XMin3,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -310 0 1 {name=l17 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 160 -250 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -280 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l20 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=Min4
L=tcleval($trim_dac(XMin4,L))
W=tcleval($trim_dac(XMin4,W))
nf=tcleval($trim_dac(XMin4,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l21 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l24 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 860 -680 0 0 {name=Mfix
L=tcleval($trim_dac(XMfix,L))
W=tcleval($trim_dac(XMfix,W))
nf=tcleval($trim_dac(XMfix,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -710 0 1 {name=l25 sig_type=std_logic lab=dfix}
C {devices/lab_pin.sym} 880 -650 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -680 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -680 0 0 {name=l28 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -680 0 0 {name=Mb4
L=tcleval($trim_dac(XMb4,L))
W=tcleval($trim_dac(XMb4,W))
nf=tcleval($trim_dac(XMb4,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -710 0 1 {name=l29 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1140 -650 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -680 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -680 0 0 {name=l32 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -680 0 0 {name=Mb3
L=tcleval($trim_dac(XMb3,L))
W=tcleval($trim_dac(XMb3,W))
nf=tcleval($trim_dac(XMb3,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -710 0 1 {name=l33 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1400 -650 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -680 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -680 0 0 {name=l36 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -680 0 0 {name=Mb2
L=tcleval($trim_dac(XMb2,L))
W=tcleval($trim_dac(XMb2,W))
nf=tcleval($trim_dac(XMb2,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -710 0 1 {name=l37 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1660 -650 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 -680 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -680 0 0 {name=l40 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -680 0 0 {name=Mb1
L=tcleval($trim_dac(XMb1,L))
W=tcleval($trim_dac(XMb1,W))
nf=tcleval($trim_dac(XMb1,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -710 0 1 {name=l41 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1920 -650 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -680 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -680 0 0 {name=l44 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -680 0 0 {name=Mb0
L=tcleval($trim_dac(XMb0,L))
W=tcleval($trim_dac(XMb0,W))
nf=tcleval($trim_dac(XMb0,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -710 0 1 {name=l45 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 2180 -650 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -680 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 -680 0 0 {name=l48 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 860 -280 0 0 {name=Sfix
L=tcleval($trim_dac(XSfix,L))
W=tcleval($trim_dac(XSfix,W))
nf=tcleval($trim_dac(XSfix,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -310 0 1 {name=l49 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 880 -250 0 1 {name=l50 sig_type=std_logic lab=dfix}
C {devices/lab_pin.sym} 880 -280 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -280 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -280 0 0 {name=Sb4
L=tcleval($trim_dac(XSb4,L))
W=tcleval($trim_dac(XSb4,W))
nf=tcleval($trim_dac(XSb4,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -310 0 1 {name=l53 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1140 -250 0 1 {name=l54 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1140 -280 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l56 sig_type=std_logic lab=trim4}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -280 0 0 {name=Sb3
L=tcleval($trim_dac(XSb3,L))
W=tcleval($trim_dac(XSb3,W))
nf=tcleval($trim_dac(XSb3,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -310 0 1 {name=l57 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1400 -250 0 1 {name=l58 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1400 -280 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -280 0 0 {name=l60 sig_type=std_logic lab=trim3}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -280 0 0 {name=Sb2
L=tcleval($trim_dac(XSb2,L))
W=tcleval($trim_dac(XSb2,W))
nf=tcleval($trim_dac(XSb2,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -310 0 1 {name=l61 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1660 -250 0 1 {name=l62 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1660 -280 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l64 sig_type=std_logic lab=trim2}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -280 0 0 {name=Sb1
L=tcleval($trim_dac(XSb1,L))
W=tcleval($trim_dac(XSb1,W))
nf=tcleval($trim_dac(XSb1,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -310 0 1 {name=l65 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l66 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -280 0 0 {name=l68 sig_type=std_logic lab=trim1}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -280 0 0 {name=Sb0
L=tcleval($trim_dac(XSb0,L))
W=tcleval($trim_dac(XSb0,W))
nf=tcleval($trim_dac(XSb0,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -310 0 1 {name=l69 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2180 -250 0 1 {name=l70 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 2180 -280 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 -280 0 0 {name=l72 sig_type=std_logic lab=trim0}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -480 0 0 {name=Sen
L=tcleval($trim_dac(XSen,L))
W=tcleval($trim_dac(XSen,W))
nf=tcleval($trim_dac(XSen,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -510 0 1 {name=l73 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2480 -450 0 1 {name=l74 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 2480 -480 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2440 -480 0 0 {name=l76 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -680 0 0 {name=Mpu
L=tcleval($trim_dac(XMpu,L))
W=tcleval($trim_dac(XMpu,W))
nf=tcleval($trim_dac(XMpu,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -710 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 -650 0 1 {name=l78 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2740 -680 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2700 -680 0 0 {name=l80 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -680 0 0 {name=Mpd
L=tcleval($trim_dac(XMpd,L))
W=tcleval($trim_dac(XMpd,W))
nf=tcleval($trim_dac(XMpd,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 -710 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3000 -650 0 1 {name=l82 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3000 -680 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 -680 0 0 {name=l84 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -680 0 0 {name=Mpo
L=tcleval($trim_dac(XMpo,L))
W=tcleval($trim_dac(XMpo,W))
nf=tcleval($trim_dac(XMpo,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 -710 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3260 -650 0 1 {name=l86 sig_type=std_logic lab=iy}
C {devices/lab_pin.sym} 3260 -680 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -680 0 0 {name=l88 sig_type=std_logic lab=pgate}
