v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration arbiter: two sense-amplifier flops, each sampling the other clock} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=base_clk}
C {devices/ipin.sym} 120 -120 0 0 {name=p1 lab=comp_clk}
C {devices/ipin.sym} 240 -120 0 0 {name=p2 lab=clear}
C {devices/opin.sym} 360 -120 0 0 {name=p3 lab=comp_leads}
C {devices/iopin.sym} 480 -120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 600 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=mnc1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 30 0 1 {name=l0 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {small load on the clear line} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mpc1
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 90 0 1 {name=l4 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {small load on the clear line} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=mnc2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=clear_d}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {delay stage} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=mpc2
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 90 0 1 {name=l12 sig_type=std_logic lab=clear_d}
C {devices/lab_pin.sym} 820 60 0 0 {name=l13 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 860 30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {delay stage} 900 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=mnc3
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l16 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l17 sig_type=std_logic lab=clear_d}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {drives both hold latches} 1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=mpc3
L=0.15
W=1.0
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l20 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l21 sig_type=std_logic lab=clear_d}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {drives both hold latches} 1420 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 60 0 0 {name=mnat
L=0.15
W=1.0
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l24 sig_type=std_logic lab=a_t}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l25 sig_type=std_logic lab=base_clk}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 60 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {tail, opens on the base edge} 1680 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 60 0 0 {name=mnai1
L=0.15
W=1.0
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l28 sig_type=std_logic lab=a_x1}
C {devices/lab_pin.sym} 1860 60 0 0 {name=l29 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 1900 90 0 1 {name=l30 sig_type=std_logic lab=a_t}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {input pair, other clock} 1940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 220 0 0 {name=mnai2
L=0.15
W=0.88
nf=1
mult=1
ad=0.2552 pd=2.34
as=0.2552 ps=2.34
nrd=0.3295 nrs=0.3295
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 190 0 1 {name=l32 sig_type=std_logic lab=a_x2}
C {devices/lab_pin.sym} 40 220 0 0 {name=l33 sig_type=std_logic lab=base_clk}
C {devices/lab_pin.sym} 80 250 0 1 {name=l34 sig_type=std_logic lab=a_t}
C {devices/lab_pin.sym} 80 220 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {input pair, own clock; narrower to cancel the tail coupling, centres the decision} 120 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=mnac1
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 190 0 1 {name=l36 sig_type=std_logic lab=a_o1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l37 sig_type=std_logic lab=a_o2}
C {devices/lab_pin.sym} 340 250 0 1 {name=l38 sig_type=std_logic lab=a_x1}
C {devices/lab_pin.sym} 340 220 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {regeneration} 380 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 220 0 0 {name=mnac2
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 190 0 1 {name=l40 sig_type=std_logic lab=a_o2}
C {devices/lab_pin.sym} 560 220 0 0 {name=l41 sig_type=std_logic lab=a_o1}
C {devices/lab_pin.sym} 600 250 0 1 {name=l42 sig_type=std_logic lab=a_x2}
C {devices/lab_pin.sym} 600 220 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {regeneration} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=mpac1
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 250 0 1 {name=l44 sig_type=std_logic lab=a_o1}
C {devices/lab_pin.sym} 820 220 0 0 {name=l45 sig_type=std_logic lab=a_o2}
C {devices/lab_pin.sym} 860 190 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 220 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {regeneration} 900 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 220 0 0 {name=mpac2
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l48 sig_type=std_logic lab=a_o2}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l49 sig_type=std_logic lab=a_o1}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {regeneration} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 220 0 0 {name=mpap1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l52 sig_type=std_logic lab=a_o1}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l53 sig_type=std_logic lab=base_clk}
C {devices/lab_pin.sym} 1380 190 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {precharge, minimum} 1420 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 220 0 0 {name=mpap2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 250 0 1 {name=l56 sig_type=std_logic lab=a_o2}
C {devices/lab_pin.sym} 1600 220 0 0 {name=l57 sig_type=std_logic lab=base_clk}
C {devices/lab_pin.sym} 1640 190 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 220 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {precharge, minimum} 1680 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 220 0 0 {name=mpap3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l60 sig_type=std_logic lab=a_x1}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l61 sig_type=std_logic lab=base_clk}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {precharge clears the last decision} 1940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 380 0 0 {name=mpap4
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 410 0 1 {name=l64 sig_type=std_logic lab=a_x2}
C {devices/lab_pin.sym} 40 380 0 0 {name=l65 sig_type=std_logic lab=base_clk}
C {devices/lab_pin.sym} 80 350 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 380 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {precharge clears the last decision} 120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 380 0 0 {name=mpaq1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 410 0 1 {name=l68 sig_type=std_logic lab=a_q}
C {devices/lab_pin.sym} 300 380 0 0 {name=l69 sig_type=std_logic lab=a_o1}
C {devices/lab_pin.sym} 340 350 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 380 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {hold latch, minimum} 380 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 380 0 0 {name=mpaq2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 410 0 1 {name=l72 sig_type=std_logic lab=a_q}
C {devices/lab_pin.sym} 560 380 0 0 {name=l73 sig_type=std_logic lab=a_qb}
C {devices/lab_pin.sym} 600 350 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 380 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {hold latch, minimum} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 380 0 0 {name=mnaq1
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 350 0 1 {name=l76 sig_type=std_logic lab=a_q}
C {devices/lab_pin.sym} 820 380 0 0 {name=l77 sig_type=std_logic lab=a_o1}
C {devices/lab_pin.sym} 860 410 0 1 {name=l78 sig_type=std_logic lab=a_qx}
C {devices/lab_pin.sym} 860 380 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {hold latch, series pair} 900 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 380 0 0 {name=mnaq2
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l80 sig_type=std_logic lab=a_qx}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l81 sig_type=std_logic lab=a_qb}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {hold latch, series pair} 1160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 380 0 0 {name=mpar1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l84 sig_type=std_logic lab=a_qb}
C {devices/lab_pin.sym} 1340 380 0 0 {name=l85 sig_type=std_logic lab=a_o2}
C {devices/lab_pin.sym} 1380 350 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 380 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {hold latch, minimum} 1420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 380 0 0 {name=mpar2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 410 0 1 {name=l88 sig_type=std_logic lab=a_qb}
C {devices/lab_pin.sym} 1600 380 0 0 {name=l89 sig_type=std_logic lab=a_q}
C {devices/lab_pin.sym} 1640 350 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 380 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {hold latch, minimum} 1680 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 380 0 0 {name=mpar3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 410 0 1 {name=l92 sig_type=std_logic lab=a_qb}
C {devices/lab_pin.sym} 1860 380 0 0 {name=l93 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1900 350 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 380 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {clear, minimum} 1940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 540 0 0 {name=mnar1
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 510 0 1 {name=l96 sig_type=std_logic lab=a_qb}
C {devices/lab_pin.sym} 40 540 0 0 {name=l97 sig_type=std_logic lab=a_o2}
C {devices/lab_pin.sym} 80 570 0 1 {name=l98 sig_type=std_logic lab=a_ry}
C {devices/lab_pin.sym} 80 540 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {hold latch, stack of three} 120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 540 0 0 {name=mnar2
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 510 0 1 {name=l100 sig_type=std_logic lab=a_ry}
C {devices/lab_pin.sym} 300 540 0 0 {name=l101 sig_type=std_logic lab=a_q}
C {devices/lab_pin.sym} 340 570 0 1 {name=l102 sig_type=std_logic lab=a_rz}
C {devices/lab_pin.sym} 340 540 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {hold latch, stack of three} 380 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 540 0 0 {name=mnar3
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 510 0 1 {name=l104 sig_type=std_logic lab=a_rz}
C {devices/lab_pin.sym} 560 540 0 0 {name=l105 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 600 570 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 540 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {clear, stack of three} 640 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 540 0 0 {name=mnao
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 510 0 1 {name=l108 sig_type=std_logic lab=comp_leads}
C {devices/lab_pin.sym} 820 540 0 0 {name=l109 sig_type=std_logic lab=a_qb}
C {devices/lab_pin.sym} 860 570 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 540 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {output inverter, one logic input} 900 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 540 0 0 {name=mpao
L=0.15
W=1.0
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l112 sig_type=std_logic lab=comp_leads}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l113 sig_type=std_logic lab=a_qb}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {output inverter, one logic input} 1160 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 540 0 0 {name=mnbt
L=0.15
W=1.0
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 510 0 1 {name=l116 sig_type=std_logic lab=b_t}
C {devices/lab_pin.sym} 1340 540 0 0 {name=l117 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 540 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {tail, opens on the comp edge} 1420 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 540 0 0 {name=mnbi1
L=0.15
W=1.0
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 510 0 1 {name=l120 sig_type=std_logic lab=b_x1}
C {devices/lab_pin.sym} 1600 540 0 0 {name=l121 sig_type=std_logic lab=base_clk}
C {devices/lab_pin.sym} 1640 570 0 1 {name=l122 sig_type=std_logic lab=b_t}
C {devices/lab_pin.sym} 1640 540 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {input pair, other clock} 1680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 540 0 0 {name=mnbi2
L=0.15
W=0.88
nf=1
mult=1
ad=0.2552 pd=2.34
as=0.2552 ps=2.34
nrd=0.3295 nrs=0.3295
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 510 0 1 {name=l124 sig_type=std_logic lab=b_x2}
C {devices/lab_pin.sym} 1860 540 0 0 {name=l125 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l126 sig_type=std_logic lab=b_t}
C {devices/lab_pin.sym} 1900 540 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {input pair, own clock, as in flop A} 1940 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 700 0 0 {name=mnbc1
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 670 0 1 {name=l128 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 40 700 0 0 {name=l129 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} 80 730 0 1 {name=l130 sig_type=std_logic lab=b_x1}
C {devices/lab_pin.sym} 80 700 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {regeneration} 120 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 700 0 0 {name=mnbc2
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 670 0 1 {name=l132 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} 300 700 0 0 {name=l133 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 340 730 0 1 {name=l134 sig_type=std_logic lab=b_x2}
C {devices/lab_pin.sym} 340 700 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {regeneration} 380 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 700 0 0 {name=mpbc1
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 730 0 1 {name=l136 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 560 700 0 0 {name=l137 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} 600 670 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 700 0 1 {name=l139 sig_type=std_logic lab=VDD}
T {regeneration} 640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 700 0 0 {name=mpbc2
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 730 0 1 {name=l140 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} 820 700 0 0 {name=l141 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 860 670 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 700 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {regeneration} 900 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=mpbp1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l144 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l145 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {precharge, minimum} 1160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 700 0 0 {name=mpbp2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 730 0 1 {name=l148 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l149 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 1380 670 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 700 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {precharge, minimum} 1420 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 700 0 0 {name=mpbp3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 730 0 1 {name=l152 sig_type=std_logic lab=b_x1}
C {devices/lab_pin.sym} 1600 700 0 0 {name=l153 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 1640 670 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {precharge clears the last decision} 1680 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 700 0 0 {name=mpbp4
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 730 0 1 {name=l156 sig_type=std_logic lab=b_x2}
C {devices/lab_pin.sym} 1860 700 0 0 {name=l157 sig_type=std_logic lab=comp_clk}
C {devices/lab_pin.sym} 1900 670 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 700 0 1 {name=l159 sig_type=std_logic lab=VDD}
T {precharge clears the last decision} 1940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 860 0 0 {name=mpbq1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 890 0 1 {name=l160 sig_type=std_logic lab=b_q}
C {devices/lab_pin.sym} 40 860 0 0 {name=l161 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 80 830 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 860 0 1 {name=l163 sig_type=std_logic lab=VDD}
T {hold latch, minimum} 120 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 860 0 0 {name=mpbq2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 890 0 1 {name=l164 sig_type=std_logic lab=b_q}
C {devices/lab_pin.sym} 300 860 0 0 {name=l165 sig_type=std_logic lab=b_qb}
C {devices/lab_pin.sym} 340 830 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 860 0 1 {name=l167 sig_type=std_logic lab=VDD}
T {hold latch, minimum} 380 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 860 0 0 {name=mnbq1
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 830 0 1 {name=l168 sig_type=std_logic lab=b_q}
C {devices/lab_pin.sym} 560 860 0 0 {name=l169 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 600 890 0 1 {name=l170 sig_type=std_logic lab=b_qx}
C {devices/lab_pin.sym} 600 860 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {hold latch, series pair} 640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 860 0 0 {name=mnbq2
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 830 0 1 {name=l172 sig_type=std_logic lab=b_qx}
C {devices/lab_pin.sym} 820 860 0 0 {name=l173 sig_type=std_logic lab=b_qb}
C {devices/lab_pin.sym} 860 890 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 860 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {hold latch, series pair} 900 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 860 0 0 {name=mpbr1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 890 0 1 {name=l176 sig_type=std_logic lab=b_qb}
C {devices/lab_pin.sym} 1080 860 0 0 {name=l177 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 860 0 1 {name=l179 sig_type=std_logic lab=VDD}
T {hold latch, minimum} 1160 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 860 0 0 {name=mpbr2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 890 0 1 {name=l180 sig_type=std_logic lab=b_qb}
C {devices/lab_pin.sym} 1340 860 0 0 {name=l181 sig_type=std_logic lab=b_q}
C {devices/lab_pin.sym} 1380 830 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 860 0 1 {name=l183 sig_type=std_logic lab=VDD}
T {hold latch, minimum} 1420 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 860 0 0 {name=mpbr3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 890 0 1 {name=l184 sig_type=std_logic lab=b_qb}
C {devices/lab_pin.sym} 1600 860 0 0 {name=l185 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1640 830 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 860 0 1 {name=l187 sig_type=std_logic lab=VDD}
T {clear, minimum} 1680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 860 0 0 {name=mnbr1
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l188 sig_type=std_logic lab=b_qb}
C {devices/lab_pin.sym} 1860 860 0 0 {name=l189 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} 1900 890 0 1 {name=l190 sig_type=std_logic lab=b_ry}
C {devices/lab_pin.sym} 1900 860 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {hold latch, stack of three} 1940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1020 0 0 {name=mnbr2
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 990 0 1 {name=l192 sig_type=std_logic lab=b_ry}
C {devices/lab_pin.sym} 40 1020 0 0 {name=l193 sig_type=std_logic lab=b_q}
C {devices/lab_pin.sym} 80 1050 0 1 {name=l194 sig_type=std_logic lab=b_rz}
C {devices/lab_pin.sym} 80 1020 0 1 {name=l195 sig_type=std_logic lab=VSS}
T {hold latch, stack of three} 120 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1020 0 0 {name=mnbr3
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 990 0 1 {name=l196 sig_type=std_logic lab=b_rz}
C {devices/lab_pin.sym} 300 1020 0 0 {name=l197 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 340 1050 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1020 0 1 {name=l199 sig_type=std_logic lab=VSS}
T {clear, stack of three} 380 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1020 0 0 {name=mnbo
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 990 0 1 {name=l200 sig_type=std_logic lab=base_leads}
C {devices/lab_pin.sym} 560 1020 0 0 {name=l201 sig_type=std_logic lab=b_qb}
C {devices/lab_pin.sym} 600 1050 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 1020 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {output inverter, loads b_qb as comp_leads loads a_qb} 640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1020 0 0 {name=mpbo
L=0.15
W=1.0
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1050 0 1 {name=l204 sig_type=std_logic lab=base_leads}
C {devices/lab_pin.sym} 820 1020 0 0 {name=l205 sig_type=std_logic lab=b_qb}
C {devices/lab_pin.sym} 860 990 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1020 0 1 {name=l207 sig_type=std_logic lab=VDD}
T {output inverter, loads b_qb as comp_leads loads a_qb} 900 980 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 1240 0 0 {name=Cw0 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 60 1230 0 0 {name=l208 sig_type=std_logic lab=base_clk}
T {pin, both flops} 90 1240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 1240 0 0 {name=Cw1 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l209 sig_type=std_logic lab=comp_clk}
T {pin, both flops} 350 1240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 1240 0 0 {name=Cw2 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 580 1230 0 0 {name=l210 sig_type=std_logic lab=clear}
T {pin} 610 1240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 840 1240 0 0 {name=Cw3 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l211 sig_type=std_logic lab=comp_leads}
T {pin, route to the logic} 870 1240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1100 1240 0 0 {name=Cw4 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l212 sig_type=std_logic lab=base_leads}
T {equal to comp_leads} 1130 1240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1360 1240 0 0 {name=Cw5 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1360 1230 0 0 {name=l213 sig_type=std_logic lab=clear_n}
C {devices/parax_cap.sym} 1620 1240 0 0 {name=Cw6 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l214 sig_type=std_logic lab=clear_d}
C {devices/parax_cap.sym} 1880 1240 0 0 {name=Cw7 gnd=VSS value=1.5f m=1}
C {devices/lab_pin.sym} 1880 1230 0 0 {name=l215 sig_type=std_logic lab=rstb}
T {both latches} 1910 1240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 1400 0 0 {name=Cw8 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 60 1390 0 0 {name=l216 sig_type=std_logic lab=a_t}
C {devices/parax_cap.sym} 320 1400 0 0 {name=Cw9 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 320 1390 0 0 {name=l217 sig_type=std_logic lab=a_x1}
C {devices/parax_cap.sym} 580 1400 0 0 {name=Cw10 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l218 sig_type=std_logic lab=a_x2}
C {devices/parax_cap.sym} 840 1400 0 0 {name=Cw11 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 840 1390 0 0 {name=l219 sig_type=std_logic lab=a_o1}
C {devices/parax_cap.sym} 1100 1400 0 0 {name=Cw12 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 1100 1390 0 0 {name=l220 sig_type=std_logic lab=a_o2}
C {devices/parax_cap.sym} 1360 1400 0 0 {name=Cw13 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1360 1390 0 0 {name=l221 sig_type=std_logic lab=a_q}
C {devices/parax_cap.sym} 1620 1400 0 0 {name=Cw14 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1620 1390 0 0 {name=l222 sig_type=std_logic lab=a_qb}
C {devices/parax_cap.sym} 1880 1400 0 0 {name=Cw15 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1880 1390 0 0 {name=l223 sig_type=std_logic lab=a_qx}
C {devices/parax_cap.sym} 60 1560 0 0 {name=Cw16 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 60 1550 0 0 {name=l224 sig_type=std_logic lab=a_ry}
C {devices/parax_cap.sym} 320 1560 0 0 {name=Cw17 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 320 1550 0 0 {name=l225 sig_type=std_logic lab=a_rz}
C {devices/parax_cap.sym} 580 1560 0 0 {name=Cw18 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l226 sig_type=std_logic lab=b_t}
C {devices/parax_cap.sym} 840 1560 0 0 {name=Cw19 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 840 1550 0 0 {name=l227 sig_type=std_logic lab=b_x1}
C {devices/parax_cap.sym} 1100 1560 0 0 {name=Cw20 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1100 1550 0 0 {name=l228 sig_type=std_logic lab=b_x2}
C {devices/parax_cap.sym} 1360 1560 0 0 {name=Cw21 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 1360 1550 0 0 {name=l229 sig_type=std_logic lab=b_o1}
C {devices/parax_cap.sym} 1620 1560 0 0 {name=Cw22 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 1620 1550 0 0 {name=l230 sig_type=std_logic lab=b_o2}
C {devices/parax_cap.sym} 1880 1560 0 0 {name=Cw23 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1880 1550 0 0 {name=l231 sig_type=std_logic lab=b_q}
C {devices/parax_cap.sym} 60 1720 0 0 {name=Cw24 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 60 1710 0 0 {name=l232 sig_type=std_logic lab=b_qb}
C {devices/parax_cap.sym} 320 1720 0 0 {name=Cw25 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 320 1710 0 0 {name=l233 sig_type=std_logic lab=b_qx}
C {devices/parax_cap.sym} 580 1720 0 0 {name=Cw26 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 580 1710 0 0 {name=l234 sig_type=std_logic lab=b_ry}
C {devices/parax_cap.sym} 840 1720 0 0 {name=Cw27 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 840 1710 0 0 {name=l235 sig_type=std_logic lab=b_rz}
