v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -360 -680 0 0 0.5 0.5 {}
T {OTA} -360 -960 0 0 0.8 0.8 {}
T {Sizes are read from the Tcl array ota, which robgyra.schematic writes from design/sizing.toml.} -360 -880 0 0 0.3 0.3 {}
T {Bias} 40 -820 0 0 0.5 0.5 {}
T {Input pair, tails and fold} 660 -820 0 0 0.5 0.5 {}
T {Gain cell} 2140 -820 0 0 0.5 0.5 {}
T {Output mirrors, low-voltage cascodes} 3240 -820 0 0 0.5 0.5 {}
T {Compensation} 1080 -20 0 0 0.4 0.4 {}
N 80 -200 -70 -200 {}
N 270 -200 420 -200 {}
N 270 -600 420 -600 {}
N 120 -200 175 -200 {}
N 175 -200 230 -200 {}
N 80 -230 80 -260 {}
N 80 -260 175 -260 {}
N 175 -260 175 -200 {}
N 80 -260 80 -300 {}
N 230 -600 230 -540 {}
N 230 -540 270 -540 {}
N 270 -570 270 -540 {}
N 270 -540 270 -230 {}
N 720 -200 870 -200 {}
N 1040 -200 1190 -200 {}
N 1040 -600 1190 -600 {}
N 1040 -400 1190 -400 {}
N 1540 -400 1390 -400 {}
N 1540 -600 1390 -600 {}
N 1540 -200 1390 -200 {}
N 1860 -200 1710 -200 {}
N 1040 -570 1040 -500 {}
N 1040 -500 1040 -430 {}
N 1040 -500 990 -500 {}
N 1040 -370 1040 -330 {}
N 1040 -330 1040 -290 {}
N 1040 -290 1040 -270 {}
N 1040 -270 1040 -230 {}
N 720 -230 720 -290 {}
N 720 -290 1040 -290 {}
N 1540 -570 1540 -500 {}
N 1540 -500 1540 -430 {}
N 1540 -500 1590 -500 {}
N 1540 -370 1540 -330 {}
N 1540 -330 1540 -290 {}
N 1540 -290 1540 -270 {}
N 1540 -270 1540 -230 {}
N 1860 -230 1860 -290 {}
N 1860 -290 1540 -290 {}
N 1040 -330 1170 -330 {}
N 1170 -270 1540 -270 {}
N 2180 -400 2030 -400 {}
N 2360 -400 2510 -400 {}
N 2780 -400 2630 -400 {}
N 2220 -400 2320 -400 {}
N 2820 -400 2920 -400 {}
N 2220 -400 2220 -460 {}
N 2220 -460 2180 -460 {}
N 2180 -430 2180 -460 {}
N 2180 -460 2180 -500 {}
N 2920 -400 2920 -460 {}
N 2920 -460 2960 -460 {}
N 2960 -430 2960 -460 {}
N 2960 -460 2960 -500 {}
N 2360 -430 2360 -500 {}
N 2780 -430 2780 -500 {}
N 2360 -370 2360 -320 {}
N 2360 -320 2570 -320 {}
N 2780 -370 2780 -320 {}
N 2780 -320 2570 -320 {}
N 2570 -200 2420 -200 {}
N 2750 -200 2900 -200 {}
N 2570 -320 2570 -230 {}
N 2610 -200 2660 -200 {}
N 2660 -200 2710 -200 {}
N 2750 -230 2750 -260 {}
N 2750 -260 2660 -260 {}
N 2660 -260 2660 -200 {}
N 2750 -260 2750 -300 {}
N 2180 -370 2180 -330 {}
N 2180 -330 2180 -280 {}
N 2180 -330 2130 -330 {}
N 2960 -370 2960 -330 {}
N 2180 -220 2180 -100 {}
N 270 -630 270 -700 {}
N 1040 -630 1040 -700 {}
N 1540 -630 1540 -700 {}
N 270 -700 1040 -700 {}
N 1040 -700 1540 -700 {}
N 80 -170 80 -100 {}
N 270 -170 270 -100 {}
N 720 -170 720 -100 {}
N 1040 -170 1040 -100 {}
N 1540 -170 1540 -100 {}
N 1860 -170 1860 -100 {}
N 2570 -170 2570 -100 {}
N 2750 -170 2750 -100 {}
N 80 -100 270 -100 {}
N 270 -100 720 -100 {}
N 720 -100 1040 -100 {}
N 1040 -100 1540 -100 {}
N 1540 -100 1860 -100 {}
N 1860 -100 2180 -100 {}
N 2180 -100 2570 -100 {}
N 2570 -100 2750 -100 {}
N 1180 30 1230 30 {}
N 1180 60 1230 60 {}
N 1180 90 1230 90 {}
N 1140 60 1090 60 {}
N 1400 30 1350 30 {}
N 1400 60 1350 60 {}
N 1400 90 1350 90 {}
N 1440 60 1490 60 {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -560 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -520 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 -480 0 0 {name=p4 lab=ix}
C {devices/ipin.sym} -300 -440 0 0 {name=p5 lab=iy}
C {devices/iopin.sym} -300 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 1 {name=Mxr
L=tcleval($ota(XMxr,L))
W=tcleval($ota(XMxr,W))
nf=tcleval($ota(XMxr,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -70 -200 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 -200 0 0 {name=Mpn
L=tcleval($ota(XMpn,L))
W=tcleval($ota(XMpn,W))
nf=tcleval($ota(XMpn,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=Mpr
L=tcleval($ota(XMpr,L))
W=tcleval($ota(XMpr,W))
nf=tcleval($ota(XMpr,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l4 sig_type=std_logic lab=ix}
C {devices/lab_pin.sym} 270 -540 0 1 {name=l5 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=Mc1
L=tcleval($ota(XMc1,L))
W=tcleval($ota(XMc1,W))
nf=tcleval($ota(XMc1,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 870 -200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -200 0 0 {name=Mt1
L=tcleval($ota(XMt1,L))
W=tcleval($ota(XMt1,W))
nf=tcleval($ota(XMt1,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1190 -200 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -600 0 0 {name=Mp1
L=tcleval($ota(XMp1,L))
W=tcleval($ota(XMp1,W))
nf=tcleval($ota(XMp1,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1190 -600 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -400 0 0 {name=Min1
L=tcleval($ota(XMin1,L))
W=tcleval($ota(XMin1,W))
nf=tcleval($ota(XMin1,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1190 -400 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -400 0 1 {name=Min2
L=tcleval($ota(XMin2,L))
W=tcleval($ota(XMin2,W))
nf=tcleval($ota(XMin2,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1390 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -600 0 1 {name=Mp2
L=tcleval($ota(XMp2,L))
W=tcleval($ota(XMp2,W))
nf=tcleval($ota(XMp2,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1390 -600 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -200 0 1 {name=Mt2
L=tcleval($ota(XMt2,L))
W=tcleval($ota(XMt2,W))
nf=tcleval($ota(XMt2,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1390 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -200 0 1 {name=Mc2
L=tcleval($ota(XMc2,L))
W=tcleval($ota(XMc2,W))
nf=tcleval($ota(XMc2,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1710 -200 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -600 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l15 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1000 -400 0 0 {name=l16 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1580 -400 0 1 {name=l17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l18 sig_type=std_logic lab=ix}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l19 sig_type=std_logic lab=ix}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l20 sig_type=std_logic lab=iy}
C {devices/lab_pin.sym} 1900 -200 0 1 {name=l21 sig_type=std_logic lab=iy}
C {devices/lab_pin.sym} 990 -500 0 0 {name=l22 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1590 -500 0 1 {name=l23 sig_type=std_logic lab=d2}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1170 -300 2 1 {name=Re
L=tcleval($ota(XRe,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1160 60 0 0 {name=Ce1
L=tcleval($ota(XCe1,L))
W=tcleval($ota(XCe1,W))
nf=tcleval($ota(XCe1,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1230 30 0 1 {name=l54 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1230 60 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1230 90 0 1 {name=l56 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1090 60 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 60 0 1 {name=Ce2
L=tcleval($ota(XCe2,L))
W=tcleval($ota(XCe2,W))
nf=tcleval($ota(XCe2,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1350 30 0 0 {name=l58 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1350 60 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1350 90 0 0 {name=l60 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1490 60 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 -300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 -330 0 0 {name=l25 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1540 -270 0 1 {name=l26 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 1 {name=Md1
L=tcleval($ota(XMd1,L))
W=tcleval($ota(XMd1,W))
nf=tcleval($ota(XMd1,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2030 -400 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -400 0 0 {name=Mq1
L=tcleval($ota(XMq1,L))
W=tcleval($ota(XMq1,W))
nf=tcleval($ota(XMq1,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2510 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 1 {name=Mq2
L=tcleval($ota(XMq2,L))
W=tcleval($ota(XMq2,W))
nf=tcleval($ota(XMq2,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2630 -400 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -400 0 0 {name=Md2
L=tcleval($ota(XMd2,L))
W=tcleval($ota(XMd2,W))
nf=tcleval($ota(XMd2,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l31 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2960 -500 0 1 {name=l32 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2360 -500 0 0 {name=l33 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2780 -500 0 1 {name=l34 sig_type=std_logic lab=o2}
C {sky130_fd_pr/nfet_01v8.sym} 2590 -200 0 1 {name=My
L=tcleval($ota(XMy,L))
W=tcleval($ota(XMy,W))
nf=tcleval($ota(XMy,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2730 -200 0 0 {name=Myr
L=tcleval($ota(XMyr,L))
W=tcleval($ota(XMyr,W))
nf=tcleval($ota(XMyr,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2570 -320 0 0 {name=l37 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2750 -300 0 1 {name=l38 sig_type=std_logic lab=iy}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2180 -250 2 1 {name=Rd
L=tcleval($ota(XRd,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {devices/lab_pin.sym} 2130 -330 0 0 {name=l39 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 2960 -330 0 1 {name=l40 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 2160 -250 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -700 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -640 0 1 {name=Mo1
L=tcleval($ota(XMo1,L))
W=tcleval($ota(XMo1,W))
nf=tcleval($ota(XMo1,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -610 0 0 {name=l101 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 3280 -670 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -640 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 -640 0 1 {name=l104 sig_type=std_logic lab=o1}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -640 0 0 {name=Mo1m
L=tcleval($ota(XMo1m,L))
W=tcleval($ota(XMo1m,W))
nf=tcleval($ota(XMo1m,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -610 0 1 {name=l105 sig_type=std_logic lab=p1m}
C {devices/lab_pin.sym} 3620 -670 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 -640 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 -640 0 0 {name=l108 sig_type=std_logic lab=o1}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -640 0 1 {name=Mo2m
L=tcleval($ota(XMo2m,L))
W=tcleval($ota(XMo2m,W))
nf=tcleval($ota(XMo2m,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 -610 0 0 {name=l109 sig_type=std_logic lab=p2m}
C {devices/lab_pin.sym} 3880 -670 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3880 -640 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 -640 0 1 {name=l112 sig_type=std_logic lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -640 0 0 {name=Mo2
L=tcleval($ota(XMo2,L))
W=tcleval($ota(XMo2,W))
nf=tcleval($ota(XMo2,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -610 0 1 {name=l113 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 4220 -670 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 -640 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4180 -640 0 0 {name=l116 sig_type=std_logic lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -480 0 1 {name=Mk1
L=tcleval($ota(XMk1,L))
W=tcleval($ota(XMk1,W))
nf=tcleval($ota(XMk1,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -450 0 0 {name=l117 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 3280 -510 0 0 {name=l118 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 3280 -480 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 -480 0 1 {name=l120 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -480 0 0 {name=Mk1m
L=tcleval($ota(XMk1m,L))
W=tcleval($ota(XMk1m,W))
nf=tcleval($ota(XMk1m,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -450 0 1 {name=l121 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 3620 -510 0 1 {name=l122 sig_type=std_logic lab=p1m}
C {devices/lab_pin.sym} 3620 -480 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 -480 0 0 {name=l124 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -480 0 1 {name=Mk2m
L=tcleval($ota(XMk2m,L))
W=tcleval($ota(XMk2m,W))
nf=tcleval($ota(XMk2m,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 -450 0 0 {name=l125 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3880 -510 0 0 {name=l126 sig_type=std_logic lab=p2m}
C {devices/lab_pin.sym} 3880 -480 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 -480 0 1 {name=l128 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -480 0 0 {name=Mk2
L=tcleval($ota(XMk2,L))
W=tcleval($ota(XMk2,W))
nf=tcleval($ota(XMk2,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -450 0 1 {name=l129 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 4220 -510 0 1 {name=l130 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 4220 -480 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4180 -480 0 0 {name=l132 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -320 0 0 {name=Mkn
L=tcleval($ota(XMkn,L))
W=tcleval($ota(XMkn,W))
nf=tcleval($ota(XMkn,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -350 0 1 {name=l133 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 3620 -290 0 1 {name=l134 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3620 -320 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 -320 0 0 {name=l136 sig_type=std_logic lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -320 0 1 {name=Mknm
L=tcleval($ota(XMknm,L))
W=tcleval($ota(XMknm,W))
nf=tcleval($ota(XMknm,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 -350 0 0 {name=l137 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3880 -290 0 0 {name=l138 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3880 -320 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -320 0 1 {name=l140 sig_type=std_logic lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -180 0 0 {name=Mn
L=tcleval($ota(XMn,L))
W=tcleval($ota(XMn,W))
nf=tcleval($ota(XMn,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -210 0 1 {name=l141 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 -180 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 -180 0 0 {name=l144 sig_type=std_logic lab=nm}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -180 0 1 {name=Mnm
L=tcleval($ota(XMnm,L))
W=tcleval($ota(XMnm,W))
nf=tcleval($ota(XMnm,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 -210 0 0 {name=l145 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3880 -150 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 -180 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -180 0 1 {name=l148 sig_type=std_logic lab=nm}
N 2960 -400 3110 -400 {}
C {devices/lab_pin.sym} 3110 -400 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -300 -320 0 0 {name=p8 lab=vcp}
C {devices/ipin.sym} -300 -280 0 0 {name=p9 lab=vcn}
