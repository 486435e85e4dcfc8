v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO top} -1400 -960 0 0 0.8 0.8 {}
T {Sizes are read from the Tcl array vco, which robgyra.schematic writes from design/sizing.toml.} -1400 -880 0 0 0.3 0.3 {}
T {Ports} -1400 -760 0 0 0.5 0.5 {}
T {Bias} -900 -600 0 0 0.5 0.5 {}
T {Trim DAC} -900 -60 0 0 0.5 0.5 {}
T {Gyrator and amplifier a1} 0 -600 0 0 0.5 0.5 {}
T {Tank} 440 -480 0 0 0.5 0.5 {}
T {Node out is node b of the tank.} 440 -430 0 0 0.25 0.25 {}
T {C1 on out and C2 on a, c1_units MIM units each} 440 320 0 0 0.25 0.25 {}
T {XRt and XRb split the load R on node a} 440 345 0 0 0.25 0.25 {}
T {Amplitude loop} 1100 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -1340 -660 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -1340 -620 0 0 {name=p2 lab=itune}
C {devices/ipin.sym} -1340 -580 0 0 {name=p3 lab=trim4}
C {devices/ipin.sym} -1340 -540 0 0 {name=p4 lab=trim3}
C {devices/ipin.sym} -1340 -500 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -1340 -460 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} -1340 -420 0 0 {name=p7 lab=trim0}
C {devices/opin.sym} -1340 -380 0 0 {name=p8 lab=out}
C {devices/iopin.sym} -1340 -340 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -1340 -300 0 0 {name=p10 lab=vss}
C {bias.sym} -700 -300 0 0 {name=XB}
C {trim_dac.sym} -700 200 0 0 {name=XD}
C {gyrator.sym} 200 -300 0 0 {name=XG}
C {ota.sym} 200 100 0 0 {name=XA1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -270 0 0 {name=C1u1,C1u2,C1u3,C1u4
W=tcleval($vco(XC1u1,W))
L=tcleval($vco(XC1u1,L))
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 160 0 0 {name=C2u1,C2u2,C2u3,C2u4
W=tcleval($vco(XC2u1,W))
L=tcleval($vco(XC2u1,L))
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 760 40 2 0 {name=Rt
L=tcleval($vco(XRt,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 760 200 2 0 {name=Rb
L=tcleval($vco(XRb,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {limiter.sym} 1300 -100 0 0 {name=XL}
N -800 -380 -840 -380 {}
N -800 -340 -840 -340 {}
N -600 -420 -560 -420 {}
N -600 -390 -560 -390 {}
N -600 -360 -560 -360 {}
N -600 -330 -560 -330 {}
N -600 -300 -560 -300 {}
N -600 -270 -560 -270 {}
N -600 -240 -560 -240 {}
N -600 -210 -560 -210 {}
N -600 -180 -560 -180 {}
N -700 -460 -700 -490 {}
N -700 -140 -700 -110 {}
N -780 100 -820 100 {}
N -780 140 -820 140 {}
N -780 160 -820 160 {}
N -780 180 -820 180 {}
N -780 200 -820 200 {}
N -780 220 -820 220 {}
N -780 280 -820 280 {}
N -620 200 -580 200 {}
N -700 50 -700 20 {}
N -700 350 -700 380 {}
N 100 -330 60 -330 {}
N 100 -300 60 -300 {}
N 100 -280 60 -280 {}
N 100 -260 60 -260 {}
N 300 -280 340 -280 {}
N 300 -260 340 -260 {}
N 200 -380 200 -410 {}
N 200 -220 200 -190 {}
N 120 60 80 60 {}
N 120 90 80 90 {}
N 120 130 80 130 {}
N 120 160 80 160 {}
N 210 20 210 -10 {}
N 210 180 210 210 {}
N 300 -330 500 -330 {}
N 500 -330 900 -330 {}
N 500 -330 500 -300 {}
N 500 -240 500 -210 {}
N 300 100 500 100 {}
N 500 100 760 100 {}
N 760 100 840 100 {}
N 500 100 500 130 {}
N 500 190 500 220 {}
N 760 10 760 -20 {}
N 760 70 760 100 {}
N 780 40 800 40 {}
N 760 100 760 170 {}
N 760 230 760 260 {}
N 780 200 800 200 {}
N 1200 -160 1160 -160 {}
N 1200 -140 1160 -140 {}
N 1200 -120 1160 -120 {}
N 1200 -100 1160 -100 {}
N 1200 -80 1160 -80 {}
N 1200 -60 1160 -60 {}
N 1400 -100 1440 -100 {}
N 1300 -220 1300 -250 {}
N 1300 20 1300 50 {}
C {devices/lab_pin.sym} -840 -380 0 0 {name=l1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -840 -340 0 0 {name=l2 sig_type=std_logic lab=agc}
C {devices/lab_pin.sym} -560 -420 0 1 {name=l3 sig_type=std_logic lab=ixg}
C {devices/lab_pin.sym} -560 -390 0 1 {name=l4 sig_type=std_logic lab=ixa}
C {devices/lab_pin.sym} -560 -360 0 1 {name=l5 sig_type=std_logic lab=iya}
C {devices/lab_pin.sym} -560 -330 0 1 {name=l6 sig_type=std_logic lab=ilim}
C {devices/lab_pin.sym} -560 -300 0 1 {name=l7 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -560 -270 0 1 {name=l8 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -560 -240 0 1 {name=l9 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -560 -210 0 1 {name=l10 sig_type=std_logic lab=vkick}
C {devices/lab_pin.sym} -560 -180 0 1 {name=l11 sig_type=std_logic lab=vamp}
C {devices/lab_pin.sym} -700 -490 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 -110 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -820 100 0 0 {name=l14 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} -820 140 0 0 {name=l15 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} -820 160 0 0 {name=l16 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} -820 180 0 0 {name=l17 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} -820 200 0 0 {name=l18 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} -820 220 0 0 {name=l19 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} -820 280 0 0 {name=l20 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -580 200 0 1 {name=l21 sig_type=std_logic lab=iyg}
C {devices/lab_pin.sym} -700 20 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 380 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -330 0 0 {name=l24 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 60 -280 0 0 {name=l26 sig_type=std_logic lab=ixg}
C {devices/lab_pin.sym} 60 -260 0 0 {name=l27 sig_type=std_logic lab=iyg}
C {devices/lab_pin.sym} 340 -280 0 1 {name=l28 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 340 -260 0 1 {name=l29 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 200 -410 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -190 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 60 0 0 {name=l32 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 80 90 0 0 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 130 0 0 {name=l34 sig_type=std_logic lab=ixa}
C {devices/lab_pin.sym} 80 160 0 0 {name=l35 sig_type=std_logic lab=iya}
C {devices/lab_pin.sym} 260 50 0 1 {name=l36 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 260 150 0 1 {name=l37 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 210 -10 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 210 210 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l40 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 100 0 1 {name=l42 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 500 220 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -20 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 40 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 260 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 200 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -160 0 0 {name=l48 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1160 -140 0 0 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1160 -120 0 0 {name=l50 sig_type=std_logic lab=vamp}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l51 sig_type=std_logic lab=vkick}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l52 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1160 -60 0 0 {name=l53 sig_type=std_logic lab=ilim}
C {devices/lab_pin.sym} 1440 -100 0 1 {name=l54 sig_type=std_logic lab=agc}
C {devices/lab_pin.sym} 1300 -250 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l56 sig_type=std_logic lab=vss}
