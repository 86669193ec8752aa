v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC retiming flop for fb, clocked by the DCO tap} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=clk}
C {devices/ipin.sym} 120 -120 0 0 {name=p1 lab=d}
C {devices/opin.sym} 240 -120 0 0 {name=p2 lab=q}
C {devices/iopin.sym} 360 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 480 -120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 60 0 0 {name=mpfd
L=0.15
W=1.3
nf=1
mult=1
ad=0.377 pd=3.18
as=0.377 ps=3.18
nrd=0.2231 nrs=0.2231
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 90 0 1 {name=l0 sig_type=std_logic lab=f_x}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 80 30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {input latch, p side} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mpfc1
L=0.15
W=1.3
nf=1
mult=1
ad=0.377 pd=3.18
as=0.377 ps=3.18
nrd=0.2231 nrs=0.2231
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 90 0 1 {name=l4 sig_type=std_logic lab=f_a}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=f_x}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {input latch, open while clock low} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 60 0 0 {name=mnfd
L=0.15
W=0.65
nf=1
mult=1
ad=0.1885 pd=1.88
as=0.1885 ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=f_a}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {input latch, n side} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=mpfc2
L=0.15
W=1.69
nf=1
mult=1
ad=0.4901 pd=3.96
as=0.4901 ps=3.96
nrd=0.1716 nrs=0.1716
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 90 0 1 {name=l12 sig_type=std_logic lab=f_b}
C {devices/lab_pin.sym} 820 60 0 0 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 860 30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {precharge} 900 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 60 0 0 {name=mnfa
L=0.15
W=1.3
nf=1
mult=1
ad=0.377 pd=3.18
as=0.377 ps=3.18
nrd=0.2231 nrs=0.2231
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l16 sig_type=std_logic lab=f_b}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l17 sig_type=std_logic lab=f_a}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l18 sig_type=std_logic lab=f_s}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {evaluate, sets clock-to-output} 1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 60 0 0 {name=mnfc2
L=0.15
W=1.3
nf=1
mult=1
ad=0.377 pd=3.18
as=0.377 ps=3.18
nrd=0.2231 nrs=0.2231
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l20 sig_type=std_logic lab=f_s}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {evaluate, sets clock-to-output} 1420 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 60 0 0 {name=mpfo
L=0.15
W=2.6
nf=1
mult=1
ad=0.754 pd=5.78
as=0.754 ps=5.78
nrd=0.1115 nrs=0.1115
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l24 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l25 sig_type=std_logic lab=f_b}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 60 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {output stage rise} 1680 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 60 0 0 {name=mnfo
L=0.15
W=1.69
nf=1
mult=1
ad=0.4901 pd=3.96
as=0.4901 ps=3.96
nrd=0.1716 nrs=0.1716
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l28 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1860 60 0 0 {name=l29 sig_type=std_logic lab=f_b}
C {devices/lab_pin.sym} 1900 90 0 1 {name=l30 sig_type=std_logic lab=f_z}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {output stage fall, series pair} 1940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 220 0 0 {name=mnfc3
L=0.15
W=1.69
nf=1
mult=1
ad=0.4901 pd=3.96
as=0.4901 ps=3.96
nrd=0.1716 nrs=0.1716
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 80 190 0 1 {name=l32 sig_type=std_logic lab=f_z}
C {devices/lab_pin.sym} 40 220 0 0 {name=l33 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 80 250 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 220 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {output stage fall, series pair} 120 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 220 0 0 {name=mnfq
L=0.15
W=1.0
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 190 0 1 {name=l36 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 300 220 0 0 {name=l37 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 340 250 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 220 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {static output and load buffer} 380 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 220 0 0 {name=mpfq
L=0.15
W=2.0
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 250 0 1 {name=l40 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 560 220 0 0 {name=l41 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 600 190 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 220 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {static output and load buffer} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 220 0 0 {name=mnfk
L=1.0
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 190 0 1 {name=l44 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 820 220 0 0 {name=l45 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 860 250 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 220 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {weak keeper, qb floats while clock is low} 900 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 220 0 0 {name=mpfk
L=1.0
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
C {devices/lab_pin.sym} 1120 250 0 1 {name=l48 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l49 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {weak keeper, qb floats while clock is low} 1160 180 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 440 0 0 {name=Cw0 gnd=VSS value=1.5f m=1}
C {devices/lab_pin.sym} 60 430 0 0 {name=l52 sig_type=std_logic lab=clk}
T {pin} 90 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 440 0 0 {name=Cw1 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 320 430 0 0 {name=l53 sig_type=std_logic lab=d}
T {pin} 350 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 440 0 0 {name=Cw2 gnd=VSS value=1.5f m=1}
C {devices/lab_pin.sym} 580 430 0 0 {name=l54 sig_type=std_logic lab=q}
T {pin, the TDC line route is in the level above} 610 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 840 440 0 0 {name=Cw3 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 840 430 0 0 {name=l55 sig_type=std_logic lab=f_a}
C {devices/parax_cap.sym} 1100 440 0 0 {name=Cw4 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l56 sig_type=std_logic lab=f_b}
C {devices/parax_cap.sym} 1360 440 0 0 {name=Cw5 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l57 sig_type=std_logic lab=f_s}
C {devices/parax_cap.sym} 1620 440 0 0 {name=Cw6 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l58 sig_type=std_logic lab=f_x}
C {devices/parax_cap.sym} 1880 440 0 0 {name=Cw7 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1880 430 0 0 {name=l59 sig_type=std_logic lab=f_z}
C {devices/parax_cap.sym} 60 600 0 0 {name=Cw8 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 60 590 0 0 {name=l60 sig_type=std_logic lab=qb}
