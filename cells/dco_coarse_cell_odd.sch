v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO coarse cell, odd position: NOR forward gate and inverting return multiplexer} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=fwd_in}
C {devices/opin.sym} 120 -120 0 0 {name=p1 lab=fwd_out}
C {devices/ipin.sym} 240 -120 0 0 {name=p2 lab=ret_in}
C {devices/opin.sym} 360 -120 0 0 {name=p3 lab=ret_out}
C {devices/ipin.sym} 480 -120 0 0 {name=p4 lab=pass}
C {devices/iopin.sym} 600 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 720 -120 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 60 0 0 {name=mpfa
L=0.15
W=4.5
nf=1
mult=1
ad=1.305 pd=9.58
as=1.305 ps=9.58
nrd=0.06444 nrs=0.06444
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 90 0 1 {name=l0 sig_type=std_logic lab=fwd_out}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=fwd_in}
C {devices/lab_pin.sym} 80 30 0 1 {name=l2 sig_type=std_logic lab=fwd_s}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {series pair, input next to the output} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mpfb
L=0.15
W=11
nf=1
mult=1
ad=3.19 pd=22.58
as=3.19 ps=22.58
nrd=0.02636 nrs=0.02636
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 90 0 1 {name=l4 sig_type=std_logic lab=fwd_s}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {static, wide to hide the stack} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 60 0 0 {name=mnfa
L=0.15
W=2.2
nf=1
mult=1
ad=0.638 pd=4.98
as=0.638 ps=4.98
nrd=0.1318 nrs=0.1318
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=fwd_out}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=fwd_in}
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {single device against the series pull-up} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 60 0 0 {name=mnfb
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
C {devices/lab_pin.sym} 860 30 0 1 {name=l12 sig_type=std_logic lab=fwd_out}
C {devices/lab_pin.sym} 820 60 0 0 {name=l13 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 860 90 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {static, only parks fwd_out} 900 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=mnsi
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
C {devices/lab_pin.sym} 1120 30 0 1 {name=l16 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l17 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {drives the wide static devices} 1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=mpsi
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
C {devices/lab_pin.sym} 1380 90 0 1 {name=l20 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l21 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {twice the pull-down} 1420 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 60 0 0 {name=mnra
L=0.15
W=3.0
nf=1
mult=1
ad=0.87 pd=6.58
as=0.87 ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l24 sig_type=std_logic lab=ret_out}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l25 sig_type=std_logic lab=ret_in}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l26 sig_type=std_logic lab=ret_n}
C {devices/lab_pin.sym} 1640 60 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {return branch, input next to the output} 1680 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 60 0 0 {name=mnrb
L=0.15
W=7.5
nf=1
mult=1
ad=2.175 pd=15.58
as=2.175 ps=15.58
nrd=0.03867 nrs=0.03867
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l28 sig_type=std_logic lab=ret_n}
C {devices/lab_pin.sym} 1860 60 0 0 {name=l29 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1900 90 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {static, wide to hide the stack} 1940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 220 0 0 {name=mpra
L=0.15
W=4.5
nf=1
mult=1
ad=1.305 pd=9.58
as=1.305 ps=9.58
nrd=0.06444 nrs=0.06444
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 250 0 1 {name=l32 sig_type=std_logic lab=ret_out}
C {devices/lab_pin.sym} 40 220 0 0 {name=l33 sig_type=std_logic lab=ret_in}
C {devices/lab_pin.sym} 80 190 0 1 {name=l34 sig_type=std_logic lab=ret_p}
C {devices/lab_pin.sym} 80 220 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {return branch, input next to the output} 120 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=mprb
L=0.15
W=11
nf=1
mult=1
ad=3.19 pd=22.58
as=3.19 ps=22.58
nrd=0.02636 nrs=0.02636
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 250 0 1 {name=l36 sig_type=std_logic lab=ret_p}
C {devices/lab_pin.sym} 300 220 0 0 {name=l37 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 340 190 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 220 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {static, wide to hide the stack} 380 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 220 0 0 {name=mnta
L=0.15
W=0.9
nf=1
mult=1
ad=0.261 pd=2.38
as=0.261 ps=2.38
nrd=0.3222 nrs=0.3222
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 190 0 1 {name=l40 sig_type=std_logic lab=ret_out}
C {devices/lab_pin.sym} 560 220 0 0 {name=l41 sig_type=std_logic lab=fwd_in}
C {devices/lab_pin.sym} 600 250 0 1 {name=l42 sig_type=std_logic lab=turn_n}
C {devices/lab_pin.sym} 600 220 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {turning pull-down, narrower than in the even cell so that both fall alike} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 220 0 0 {name=mntb
L=0.15
W=2.2
nf=1
mult=1
ad=0.638 pd=4.98
as=0.638 ps=4.98
nrd=0.1318 nrs=0.1318
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 190 0 1 {name=l44 sig_type=std_logic lab=turn_n}
C {devices/lab_pin.sym} 820 220 0 0 {name=l45 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 860 250 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 220 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {static, 2.5 times the turning pull-down} 900 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 220 0 0 {name=mpta
L=0.15
W=3.2
nf=1
mult=1
ad=0.928 pd=6.98
as=0.928 ps=6.98
nrd=0.09063 nrs=0.09063
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l48 sig_type=std_logic lab=ret_out}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l49 sig_type=std_logic lab=fwd_in}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l50 sig_type=std_logic lab=turn_p}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {turning pull-up, wider than in the even cell so that both rise alike: a skewed turning branch makes the duty alternate by band parity} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 220 0 0 {name=mptb
L=0.15
W=8.0
nf=1
mult=1
ad=2.32 pd=16.58
as=2.32 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l52 sig_type=std_logic lab=turn_p}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l53 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1380 190 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {static, 2.5 times the turning pull-up} 1420 180 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 440 0 0 {name=Cw0 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 60 430 0 0 {name=l56 sig_type=std_logic lab=fwd_in}
T {half of the hop to the abutting cell} 90 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 440 0 0 {name=Cw1 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 320 430 0 0 {name=l57 sig_type=std_logic lab=fwd_out}
T {half of the hop to the abutting cell} 350 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 440 0 0 {name=Cw2 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 580 430 0 0 {name=l58 sig_type=std_logic lab=ret_in}
T {half of the hop to the abutting cell} 610 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 840 440 0 0 {name=Cw3 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 840 430 0 0 {name=l59 sig_type=std_logic lab=ret_out}
T {half of the hop to the abutting cell} 870 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1100 440 0 0 {name=Cw4 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l60 sig_type=std_logic lab=pass}
T {code route from the flop row} 1130 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1360 440 0 0 {name=Cw5 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l61 sig_type=std_logic lab=pass_b}
C {devices/parax_cap.sym} 1620 440 0 0 {name=Cw6 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l62 sig_type=std_logic lab=fwd_s}
C {devices/parax_cap.sym} 1880 440 0 0 {name=Cw7 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1880 430 0 0 {name=l63 sig_type=std_logic lab=ret_n}
C {devices/parax_cap.sym} 60 600 0 0 {name=Cw8 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 60 590 0 0 {name=l64 sig_type=std_logic lab=ret_p}
C {devices/parax_cap.sym} 320 600 0 0 {name=Cw9 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 320 590 0 0 {name=l65 sig_type=std_logic lab=turn_n}
C {devices/parax_cap.sym} 580 600 0 0 {name=Cw10 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 580 590 0 0 {name=l66 sig_type=std_logic lab=turn_p}
