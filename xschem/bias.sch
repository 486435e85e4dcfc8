v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} -700 -1460 0 0 0.8 0.8 {}
T {Sizes are read from the Tcl array bias, which robgyra.schematic writes from design/sizing.toml.} -700 -1380 0 0 0.3 0.3 {}
T {Ports} -700 -1240 0 0 0.5 0.5 {}
T {Enable inverter and pull-up} 0 -1240 0 0 0.5 0.5 {}
T {Moff holds pg at vdd while en is low} 260 -980 0 0 0.25 0.25 {}
T {Bandgap core} 700 -1240 0 0 0.5 0.5 {}
T {Qb1 to Qb8 in parallel (pnp_ratio)} 960 -550 0 0 0.25 0.25 {}
T {R2a0 to R2a9 and R2b0 to R2b9 are RE units in series (r2_units)} 1440 -550 0 0 0.25 0.25 {}
T {Op-amp} 2400 -1240 0 0 0.5 0.5 {}
T {qb drives the noninverting input, and the output is pg} 2400 -550 0 0 0.25 0.25 {}
T {Start-up} 3400 -1240 0 0 0.5 0.5 {}
T {s stays high until qa carries current,} 3700 -1080 0 0 0.25 0.25 {}
T {and Mst pulls pg down meanwhile} 3700 -1055 0 0 0.25 0.25 {}
T {Output mirrors} 0 -200 0 0 0.5 0.5 {}
T {iy1 steering on agc} 1200 -200 0 0 0.5 0.5 {}
T {agc below vcp dumps IY1 to vss} 1200 60 0 0 0.25 0.25 {}
T {Cascode replicas} 1900 -200 0 0 0.5 0.5 {}
T {Rdn0 to Rdn4 are RE units (drop_units_n)} 1900 490 0 0 0.25 0.25 {}
T {Rdp0 to Rdp14 are RE units (drop_units_p)} 2700 50 0 0 0.25 0.25 {}
T {vcm divider, kick and amplitude taps} 3700 -200 0 0 0.5 0.5 {}
T {Rt0 to Rt9 are top copies (divider_copies - 2)} 3700 -150 0 0 0.25 0.25 {}
T {Rc0 to Rc11 are bottom copies (divider_copies)} 3840 790 0 0 0.25 0.25 {}
T {decap on vcm} 4360 560 0 0 0.25 0.25 {}
C {devices/ipin.sym} -640 -1140 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -640 -1100 0 0 {name=p2 lab=agc}
C {devices/opin.sym} -640 -1060 0 0 {name=p3 lab=ix}
C {devices/opin.sym} -640 -1020 0 0 {name=p4 lab=ix1}
C {devices/opin.sym} -640 -980 0 0 {name=p5 lab=iy1}
C {devices/opin.sym} -640 -940 0 0 {name=p6 lab=ilim}
C {devices/opin.sym} -640 -900 0 0 {name=p7 lab=vcp}
C {devices/opin.sym} -640 -860 0 0 {name=p8 lab=vcn}
C {devices/opin.sym} -640 -820 0 0 {name=p9 lab=vcm}
C {devices/opin.sym} -640 -780 0 0 {name=p10 lab=vkick}
C {devices/opin.sym} -640 -740 0 0 {name=p11 lab=vamp}
C {devices/iopin.sym} -640 -700 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -640 -660 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 60 -1080 0 0 {name=Minvp
L=tcleval($bias(XMinvp,L))
W=tcleval($bias(XMinvp,W))
nf=tcleval($bias(XMinvp,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 60 -860 0 0 {name=Minvn
L=tcleval($bias(XMinvn,L))
W=tcleval($bias(XMinvn,W))
nf=tcleval($bias(XMinvn,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 340 -1080 0 0 {name=Moff
L=tcleval($bias(XMoff,L))
W=tcleval($bias(XMoff,W))
nf=tcleval($bias(XMoff,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 760 -1080 0 0 {name=Ma
L=tcleval($bias(XMa,L))
W=tcleval($bias(XMa,W))
nf=tcleval($bias(XMa,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1080 0 0 {name=Mb
L=tcleval($bias(XMb,L))
W=tcleval($bias(XMb,W))
nf=tcleval($bias(XMb,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 760 -820 0 0 {name=Qa
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1060 -840 2 0 {name=R1
L=tcleval($bias(XR1,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 1040 -640 0 0 {name=Qb1,Qb2,Qb3,Qb4,Qb5,Qb6,Qb7,Qb8
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1760 -840 2 0 {name=R2a0,R2a1,R2a2,R2a3,R2a4,R2a5,R2a6,R2a7,R2a8,R2a9
L=tcleval($bias(XR2a0,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1760 -640 2 0 {name=R2b0,R2b1,R2b2,R2b3,R2b4,R2b5,R2b6,R2b7,R2b8,R2b9
L=tcleval($bias(XR2b0,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -1080 0 0 {name=Ml1
L=tcleval($bias(XMl1,L))
W=tcleval($bias(XMl1,W))
nf=tcleval($bias(XMl1,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -1080 0 0 {name=Ml2
L=tcleval($bias(XMl2,L))
W=tcleval($bias(XMl2,W))
nf=tcleval($bias(XMl2,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3020 -1080 0 0 {name=Mtb
L=tcleval($bias(XMtb,L))
W=tcleval($bias(XMtb,W))
nf=tcleval($bias(XMtb,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 -860 0 0 {name=Mi1
L=tcleval($bias(XMi1,L))
W=tcleval($bias(XMi1,W))
nf=tcleval($bias(XMi1,nf))
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 -860 0 0 {name=Mi2
L=tcleval($bias(XMi2,L))
W=tcleval($bias(XMi2,W))
nf=tcleval($bias(XMi2,nf))
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -640 0 0 {name=Mtail
L=tcleval($bias(XMtail,L))
W=tcleval($bias(XMtail,W))
nf=tcleval($bias(XMtail,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3020 -640 0 0 {name=Mnt
L=tcleval($bias(XMnt,L))
W=tcleval($bias(XMnt,W))
nf=tcleval($bias(XMnt,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3460 -1080 0 0 {name=Msu4
L=tcleval($bias(XMsu4,L))
W=tcleval($bias(XMsu4,W))
nf=tcleval($bias(XMsu4,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3460 -960 0 0 {name=Msu3
L=tcleval($bias(XMsu3,L))
W=tcleval($bias(XMsu3,W))
nf=tcleval($bias(XMsu3,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3460 -840 0 0 {name=Msu2
L=tcleval($bias(XMsu2,L))
W=tcleval($bias(XMsu2,W))
nf=tcleval($bias(XMsu2,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3460 -720 0 0 {name=Msu1
L=tcleval($bias(XMsu1,L))
W=tcleval($bias(XMsu1,W))
nf=tcleval($bias(XMsu1,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3460 -560 0 0 {name=Msd
L=tcleval($bias(XMsd,L))
W=tcleval($bias(XMsd,W))
nf=tcleval($bias(XMsd,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3740 -560 0 0 {name=Msoff
L=tcleval($bias(XMsoff,L))
W=tcleval($bias(XMsoff,W))
nf=tcleval($bias(XMsoff,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4020 -560 0 0 {name=Mst
L=tcleval($bias(XMst,L))
W=tcleval($bias(XMst,W))
nf=tcleval($bias(XMst,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 60 -40 0 0 {name=Mix
L=tcleval($bias(XMix,L))
W=tcleval($bias(XMix,W))
nf=tcleval($bias(XMix,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 340 -40 0 0 {name=Mix1
L=tcleval($bias(XMix1,L))
W=tcleval($bias(XMix1,W))
nf=tcleval($bias(XMix1,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 620 -40 0 0 {name=Miy1
L=tcleval($bias(XMiy1,L))
W=tcleval($bias(XMiy1,W))
nf=tcleval($bias(XMiy1,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 900 -40 0 0 {name=Milim
L=tcleval($bias(XMilim,L))
W=tcleval($bias(XMilim,W))
nf=tcleval($bias(XMilim,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -40 0 0 {name=Msy
L=tcleval($bias(XMsy,L))
W=tcleval($bias(XMsy,W))
nf=tcleval($bias(XMsy,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -40 0 0 {name=Magc
L=tcleval($bias(XMagc,L))
W=tcleval($bias(XMagc,W))
nf=tcleval($bias(XMagc,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -40 0 0 {name=Mcn
L=tcleval($bias(XMcn,L))
W=tcleval($bias(XMcn,W))
nf=tcleval($bias(XMcn,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -40 0 0 {name=Mcnb
L=tcleval($bias(XMcnb,L))
W=tcleval($bias(XMcnb,W))
nf=tcleval($bias(XMcnb,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1960 180 0 0 {name=Mrn
L=tcleval($bias(XMrn,L))
W=tcleval($bias(XMrn,W))
nf=tcleval($bias(XMrn,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1980 400 2 0 {name=Rdn0,Rdn1,Rdn2,Rdn3,Rdn4
L=tcleval($bias(XRdn0,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2980 -40 2 0 {name=Rdp0,Rdp1,Rdp2,Rdp3,Rdp4,Rdp5,Rdp6,Rdp7,Rdp8,Rdp9,Rdp10,Rdp11,Rdp12,Rdp13,Rdp14
L=tcleval($bias(XRdp0,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2960 180 0 0 {name=Mrp
L=tcleval($bias(XMrp,L))
W=tcleval($bias(XMrp,W))
nf=tcleval($bias(XMrp,nf))
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2960 400 0 0 {name=Mcp
L=tcleval($bias(XMcp,L))
W=tcleval($bias(XMcp,W))
nf=tcleval($bias(XMcp,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 4100 -40 0 0 {name=Rt0,Rt1,Rt2,Rt3,Rt4,Rt5,Rt6,Rt7,Rt8,Rt9
L=tcleval($bias(XRt0,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 4100 120 0 0 {name=Rm2
L=tcleval($bias(XRm2,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 4100 240 0 0 {name=Rm1
L=tcleval($bias(XRm1,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 4100 360 0 0 {name=Rk2
L=tcleval($bias(XRk2,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 4100 480 0 0 {name=Rk1
L=tcleval($bias(XRk1,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 4100 700 2 0 {name=Rc0,Rc1,Rc2,Rc3,Rc4,Rc5,Rc6,Rc7,Rc8,Rc9,Rc10,Rc11
L=tcleval($bias(XRc0,L))
mult=1
model=res_xhigh_po_0p69
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4400 460 0 0 {name=Mcm
L=tcleval($bias(XMcm,L))
W=tcleval($bias(XMcm,W))
nf=tcleval($bias(XMcm,nf))
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 -1110 80 -1130 {}
N 40 -1080 20 -1080 {}
N 80 -1050 80 -1030 {}
N 80 -1080 140 -1080 {}
N 80 -890 80 -910 {}
N 40 -860 20 -860 {}
N 80 -830 80 -810 {}
N 80 -860 140 -860 {}
N 360 -1110 360 -1130 {}
N 320 -1080 300 -1080 {}
N 360 -1050 360 -1030 {}
N 360 -1080 420 -1080 {}
N 780 -1110 780 -1130 {}
N 740 -1080 720 -1080 {}
N 780 -1050 780 -1030 {}
N 780 -1080 840 -1080 {}
N 1060 -1110 1060 -1130 {}
N 1020 -1080 1000 -1080 {}
N 1060 -1050 1060 -1030 {}
N 1060 -1080 1120 -1080 {}
N 780 -850 780 -870 {}
N 740 -820 720 -820 {}
N 780 -790 780 -770 {}
N 1060 -810 1060 -790 {}
N 1060 -870 1060 -890 {}
N 1080 -840 1100 -840 {}
N 1060 -670 1060 -690 {}
N 1020 -640 1000 -640 {}
N 1060 -610 1060 -590 {}
N 1760 -810 1760 -790 {}
N 1760 -870 1760 -890 {}
N 1780 -840 1800 -840 {}
N 1760 -610 1760 -590 {}
N 1760 -670 1760 -690 {}
N 1780 -640 1800 -640 {}
N 2480 -1110 2480 -1130 {}
N 2440 -1080 2420 -1080 {}
N 2480 -1050 2480 -1030 {}
N 2480 -1080 2540 -1080 {}
N 2760 -1110 2760 -1130 {}
N 2720 -1080 2700 -1080 {}
N 2760 -1050 2760 -1030 {}
N 2760 -1080 2820 -1080 {}
N 3040 -1110 3040 -1130 {}
N 3000 -1080 2980 -1080 {}
N 3040 -1050 3040 -1030 {}
N 3040 -1080 3100 -1080 {}
N 2480 -890 2480 -910 {}
N 2440 -860 2420 -860 {}
N 2480 -830 2480 -810 {}
N 2480 -860 2540 -860 {}
N 2760 -890 2760 -910 {}
N 2720 -860 2700 -860 {}
N 2760 -830 2760 -810 {}
N 2760 -860 2820 -860 {}
N 2620 -670 2620 -690 {}
N 2580 -640 2560 -640 {}
N 2620 -610 2620 -590 {}
N 2620 -640 2680 -640 {}
N 3040 -670 3040 -690 {}
N 3000 -640 2980 -640 {}
N 3040 -610 3040 -590 {}
N 3040 -640 3100 -640 {}
N 3480 -1110 3480 -1130 {}
N 3440 -1080 3420 -1080 {}
N 3480 -1080 3540 -1080 {}
N 3480 -1050 3480 -1020 {}
N 3480 -1020 3480 -990 {}
N 3440 -960 3420 -960 {}
N 3480 -960 3540 -960 {}
N 3480 -930 3480 -900 {}
N 3480 -900 3480 -870 {}
N 3440 -840 3420 -840 {}
N 3480 -840 3540 -840 {}
N 3480 -810 3480 -780 {}
N 3480 -780 3480 -750 {}
N 3440 -720 3420 -720 {}
N 3480 -690 3480 -670 {}
N 3480 -720 3540 -720 {}
N 3480 -590 3480 -610 {}
N 3440 -560 3420 -560 {}
N 3480 -530 3480 -510 {}
N 3480 -560 3540 -560 {}
N 3760 -590 3760 -610 {}
N 3720 -560 3700 -560 {}
N 3760 -530 3760 -510 {}
N 3760 -560 3820 -560 {}
N 4040 -590 4040 -610 {}
N 4000 -560 3980 -560 {}
N 4040 -530 4040 -510 {}
N 4040 -560 4100 -560 {}
N 80 -70 80 -90 {}
N 40 -40 20 -40 {}
N 80 -10 80 10 {}
N 80 -40 140 -40 {}
N 360 -70 360 -90 {}
N 320 -40 300 -40 {}
N 360 -10 360 10 {}
N 360 -40 420 -40 {}
N 640 -70 640 -90 {}
N 600 -40 580 -40 {}
N 640 -10 640 10 {}
N 640 -40 700 -40 {}
N 920 -70 920 -90 {}
N 880 -40 860 -40 {}
N 920 -10 920 10 {}
N 920 -40 980 -40 {}
N 1280 -70 1280 -90 {}
N 1240 -40 1220 -40 {}
N 1280 -10 1280 10 {}
N 1280 -40 1340 -40 {}
N 1560 -70 1560 -90 {}
N 1520 -40 1500 -40 {}
N 1560 -10 1560 10 {}
N 1560 -40 1620 -40 {}
N 1980 -70 1980 -90 {}
N 1940 -40 1920 -40 {}
N 1980 -10 1980 10 {}
N 1980 -40 2040 -40 {}
N 2260 -70 2260 -90 {}
N 2220 -40 2200 -40 {}
N 2260 -10 2260 10 {}
N 2260 -40 2320 -40 {}
N 1980 150 1980 130 {}
N 1940 180 1920 180 {}
N 1980 210 1980 230 {}
N 1980 180 2040 180 {}
N 1980 430 1980 450 {}
N 1980 370 1980 350 {}
N 2000 400 2020 400 {}
N 2980 -10 2980 10 {}
N 2980 -70 2980 -90 {}
N 3000 -40 3020 -40 {}
N 2980 150 2980 130 {}
N 2940 180 2920 180 {}
N 2980 210 2980 230 {}
N 2980 180 3040 180 {}
N 2980 370 2980 350 {}
N 2940 400 2920 400 {}
N 2980 430 2980 450 {}
N 2980 400 3040 400 {}
N 4100 -70 4100 -90 {}
N 4100 -10 4100 10 {}
N 4080 -40 4060 -40 {}
N 4100 90 4100 70 {}
N 4080 120 4060 120 {}
N 4100 150 4100 180 {}
N 4100 180 4100 210 {}
N 4080 240 4060 240 {}
N 4100 270 4100 300 {}
N 4100 300 4100 330 {}
N 4080 360 4060 360 {}
N 4100 390 4100 420 {}
N 4100 420 4100 450 {}
N 4100 510 4100 530 {}
N 4080 480 4060 480 {}
N 4100 730 4100 750 {}
N 4100 670 4100 650 {}
N 4120 700 4140 700 {}
N 4420 430 4420 410 {}
N 4380 460 4360 460 {}
N 4420 490 4420 510 {}
N 4420 460 4480 460 {}
C {devices/lab_pin.sym} 80 -1130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1080 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 80 -1030 0 1 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 140 -1080 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -910 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -860 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 80 -810 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -860 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -1130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -1080 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 360 -1030 0 1 {name=l11 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 -1080 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -1130 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -1080 0 0 {name=l14 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 -1030 0 1 {name=l15 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 840 -1080 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -1130 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -1080 0 0 {name=l18 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 -1030 0 1 {name=l19 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 -1080 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -870 0 1 {name=l21 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 720 -820 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -770 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -790 0 1 {name=l24 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1060 -890 0 1 {name=l25 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1100 -840 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -690 0 1 {name=l27 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1000 -640 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -590 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -790 0 1 {name=l30 sig_type=std_logic lab=ra1,ra2,ra3,ra4,ra5,ra6,ra7,ra8,ra9,vss}
C {devices/lab_pin.sym} 1760 -890 0 1 {name=l31 sig_type=std_logic lab=qa,ra1,ra2,ra3,ra4,ra5,ra6,ra7,ra8,ra9}
C {devices/lab_pin.sym} 1800 -840 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -590 0 1 {name=l33 sig_type=std_logic lab=rb1,rb2,rb3,rb4,rb5,rb6,rb7,rb8,rb9,vss}
C {devices/lab_pin.sym} 1760 -690 0 1 {name=l34 sig_type=std_logic lab=qb,rb1,rb2,rb3,rb4,rb5,rb6,rb7,rb8,rb9}
C {devices/lab_pin.sym} 1800 -640 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 -1130 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -1080 0 0 {name=l37 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2480 -1030 0 1 {name=l38 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2540 -1080 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2760 -1130 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2700 -1080 0 0 {name=l41 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2760 -1030 0 1 {name=l42 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2820 -1080 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3040 -1130 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -1080 0 0 {name=l45 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3040 -1030 0 1 {name=l46 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 3100 -1080 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -910 0 1 {name=l48 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2420 -860 0 0 {name=l49 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2480 -810 0 1 {name=l50 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2540 -860 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2760 -910 0 1 {name=l52 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2700 -860 0 0 {name=l53 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 2760 -810 0 1 {name=l54 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2820 -860 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -690 0 1 {name=l56 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2560 -640 0 0 {name=l57 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 2620 -590 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 -640 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3040 -690 0 1 {name=l60 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 2980 -640 0 0 {name=l61 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 3040 -590 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3100 -640 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 -1130 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -1080 0 0 {name=l65 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3540 -1080 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 -1020 0 1 {name=l67 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 3420 -960 0 0 {name=l68 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3540 -960 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 -900 0 1 {name=l70 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 3420 -840 0 0 {name=l71 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3540 -840 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 -780 0 1 {name=l73 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 3420 -720 0 0 {name=l74 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3480 -670 0 1 {name=l75 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 3540 -720 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 -610 0 1 {name=l77 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 3420 -560 0 0 {name=l78 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 3480 -510 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3540 -560 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3760 -610 0 1 {name=l81 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 3700 -560 0 0 {name=l82 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3760 -510 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 -560 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4040 -610 0 1 {name=l85 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3980 -560 0 0 {name=l86 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 4040 -510 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4100 -560 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -90 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l90 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 80 10 0 1 {name=l91 sig_type=std_logic lab=ix}
C {devices/lab_pin.sym} 140 -40 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -90 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l94 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 360 10 0 1 {name=l95 sig_type=std_logic lab=ix1}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -90 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l98 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 640 10 0 1 {name=l99 sig_type=std_logic lab=sy}
C {devices/lab_pin.sym} 700 -40 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -40 0 0 {name=l102 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 10 0 1 {name=l103 sig_type=std_logic lab=ilim}
C {devices/lab_pin.sym} 980 -40 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -90 0 1 {name=l105 sig_type=std_logic lab=sy}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l106 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1280 10 0 1 {name=l107 sig_type=std_logic lab=iy1}
C {devices/lab_pin.sym} 1340 -40 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -90 0 1 {name=l109 sig_type=std_logic lab=sy}
C {devices/lab_pin.sym} 1500 -40 0 0 {name=l110 sig_type=std_logic lab=agc}
C {devices/lab_pin.sym} 1560 10 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -90 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -40 0 0 {name=l114 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1980 10 0 1 {name=l115 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2040 -40 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 -90 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 -40 0 0 {name=l118 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2260 10 0 1 {name=l119 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2320 -40 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 130 0 1 {name=l121 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l122 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1980 230 0 1 {name=l123 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2040 180 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 450 0 1 {name=l125 sig_type=std_logic lab=rn1,rn2,rn3,rn4,vss}
C {devices/lab_pin.sym} 1980 350 0 1 {name=l126 sig_type=std_logic lab=dn,rn1,rn2,rn3,rn4}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 10 0 1 {name=l128 sig_type=std_logic lab=rp1,rp2,rp3,rp4,rp5,rp6,rp7,rp8,rp9,rp10,rp11,rp12,rp13,rp14,dp}
C {devices/lab_pin.sym} 2980 -90 0 1 {name=l129 sig_type=std_logic lab=vdd,rp1,rp2,rp3,rp4,rp5,rp6,rp7,rp8,rp9,rp10,rp11,rp12,rp13,rp14}
C {devices/lab_pin.sym} 3020 -40 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 130 0 1 {name=l131 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 2920 180 0 0 {name=l132 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2980 230 0 1 {name=l133 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 3040 180 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 350 0 1 {name=l135 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2920 400 0 0 {name=l136 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 2980 450 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3040 400 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4100 -90 0 1 {name=l139 sig_type=std_logic lab=tt1,tt2,tt3,tt4,tt5,tt6,tt7,tt8,tt9,vdd}
C {devices/lab_pin.sym} 4100 10 0 1 {name=l140 sig_type=std_logic lab=t2,tt1,tt2,tt3,tt4,tt5,tt6,tt7,tt8,tt9}
C {devices/lab_pin.sym} 4060 -40 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4100 70 0 1 {name=l142 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 4060 120 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4100 180 0 1 {name=l144 sig_type=std_logic lab=vamp}
C {devices/lab_pin.sym} 4060 240 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4100 300 0 1 {name=l146 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 4060 360 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4100 420 0 1 {name=l148 sig_type=std_logic lab=vkick}
C {devices/lab_pin.sym} 4100 530 0 1 {name=l149 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4060 480 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4100 750 0 1 {name=l151 sig_type=std_logic lab=cb1,cb2,cb3,cb4,cb5,cb6,cb7,cb8,cb9,cb10,cb11,vss}
C {devices/lab_pin.sym} 4100 650 0 1 {name=l152 sig_type=std_logic lab=vcm,cb1,cb2,cb3,cb4,cb5,cb6,cb7,cb8,cb9,cb10,cb11}
C {devices/lab_pin.sym} 4140 700 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 410 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4360 460 0 0 {name=l155 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4420 510 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4480 460 0 1 {name=l157 sig_type=std_logic lab=vss}
