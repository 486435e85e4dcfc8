v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gyrator} -700 -760 0 0 0.8 0.8 {}
T {Sizes are read from the Tcl array gyrator, which robgyra.schematic writes from design/sizing.toml.} -700 -680 0 0 0.3 0.3 {}
T {Ports} -700 -600 0 0 0.5 0.5 {}
T {Input OTAs} -120 -560 0 0 0.5 0.5 {}
T {Output OTAs} 580 -560 0 0 0.5 0.5 {}
T {C on node x} 480 40 0 0 0.5 0.5 {}
T {c_units unit MIM capacitors C1 to Cn,} 480 90 0 0 0.3 0.3 {}
T {each c_unit_side_um square} 480 110 0 0 0.3 0.3 {}
C {ota.sym} 0 -400 0 0 {name=XG1}
C {ota.sym} 0 -40 0 0 {name=XG2}
C {ota.sym} 700 -400 0 0 {name=XG3}
C {ota.sym} 700 -100 0 0 {name=XG4}
C {devices/iopin.sym} -640 -540 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -640 -500 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -640 -460 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -640 -420 0 0 {name=p4 lab=ix}
C {devices/ipin.sym} -640 -380 0 0 {name=p5 lab=iy}
C {devices/iopin.sym} -640 -340 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -640 -300 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=tcleval($gyrator(XC,names))
W=tcleval($gyrator(XC,W))
L=tcleval($gyrator(XC,L))
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N -80 -440 -120 -440 {}
N -80 -410 -120 -410 {}
N -80 -370 -120 -370 {}
N -80 -340 -120 -340 {}
N 10 -480 10 -510 {}
N 10 -320 10 -290 {}
N -80 -80 -120 -80 {}
N -80 -50 -120 -50 {}
N -80 -10 -120 -10 {}
N -80 20 -120 20 {}
N 10 -120 10 -150 {}
N 10 40 10 70 {}
N 620 -410 580 -410 {}
N 620 -370 580 -370 {}
N 620 -340 580 -340 {}
N 800 -400 840 -400 {}
N 710 -480 710 -510 {}
N 710 -320 710 -290 {}
N 620 -140 580 -140 {}
N 620 -70 580 -70 {}
N 620 -40 580 -40 {}
N 800 -100 840 -100 {}
N 710 -180 710 -210 {}
N 710 -20 710 10 {}
N 100 -400 300 -400 {}
N 100 -40 300 -40 {}
N 300 -440 300 -400 {}
N 300 -400 300 -250 {}
N 300 -250 300 -110 {}
N 300 -110 300 -40 {}
N 300 -40 300 70 {}
N 300 -440 620 -440 {}
N 300 -110 620 -110 {}
N 300 130 300 160 {}
C {devices/lab_pin.sym} -120 -440 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -120 -410 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -120 -370 0 0 {name=l3 sig_type=std_logic lab=ix}
C {devices/lab_pin.sym} -120 -340 0 0 {name=l4 sig_type=std_logic lab=iy}
C {devices/lab_pin.sym} 10 -510 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 10 -290 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -120 -50 0 0 {name=l8 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -120 -10 0 0 {name=l9 sig_type=std_logic lab=ix}
C {devices/lab_pin.sym} -120 20 0 0 {name=l10 sig_type=std_logic lab=iy}
C {devices/lab_pin.sym} 10 -150 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 10 70 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -410 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l14 sig_type=std_logic lab=ix}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l15 sig_type=std_logic lab=iy}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l16 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 710 -510 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 710 -290 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 580 -70 0 0 {name=l20 sig_type=std_logic lab=ix}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l21 sig_type=std_logic lab=iy}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l22 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 710 -210 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 710 10 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 300 160 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -450 0 1 {name=l27 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 60 -350 0 1 {name=l28 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l29 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 60 10 0 1 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 760 -450 0 1 {name=l31 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 760 -350 0 1 {name=l32 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 760 -150 0 1 {name=l33 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l34 sig_type=std_logic lab=vcn}
C {devices/ipin.sym} -640 -260 0 0 {name=p8 lab=vcp}
C {devices/ipin.sym} -640 -220 0 0 {name=p9 lab=vcn}
