v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO load pulse: high for the one cycle after a load edge, and in standby} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=sync}
C {devices/ipin.sym} 120 -120 0 0 {name=p1 lab=held}
C {devices/ipin.sym} 720 -120 0 0 {name=p6 lab=en}
C {devices/opin.sym} 240 -120 0 0 {name=p2 lab=take}
C {devices/opin.sym} 600 -120 0 0 {name=p5 lab=take_b}
C {devices/iopin.sym} 360 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 480 -120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=mnia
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
C {devices/lab_pin.sym} 80 30 0 1 {name=l0 sig_type=std_logic lab=sync_b}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=sync}
C {devices/lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {minimum, drives one NOR input} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mpia
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 90 0 1 {name=l4 sig_type=std_logic lab=sync_b}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=sync}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {twice the pull-down} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=mnta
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
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=take}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=sync_b}
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=take_n}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {pull-down, clock-cell and hold gates and the route} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 60 0 0 {name=mntb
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
C {devices/lab_pin.sym} 860 30 0 1 {name=l12 sig_type=std_logic lab=take}
C {devices/lab_pin.sym} 820 60 0 0 {name=l13 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 860 90 0 1 {name=l14 sig_type=std_logic lab=take_n}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {pull-down} 900 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 0 0 {name=mpta
L=0.15
W=4.0
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l16 sig_type=std_logic lab=take_p}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l17 sig_type=std_logic lab=sync_b}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {series pull-up, twice the pull-down for the stack} 1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=mptb
L=0.15
W=4.0
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l20 sig_type=std_logic lab=take}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l21 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l22 sig_type=std_logic lab=take_p}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {series pull-up} 1420 20 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 280 0 0 {name=Cw0 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 60 270 0 0 {name=l24 sig_type=std_logic lab=sync}
T {from the flop beside it} 90 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 280 0 0 {name=Cw1 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l25 sig_type=std_logic lab=held}
T {from the flop beside it} 350 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 280 0 0 {name=Cw2 gnd=VSS value=8f m=1}
C {devices/lab_pin.sym} 580 270 0 0 {name=l26 sig_type=std_logic lab=take}
T {route to the clock cells and the fine flops} 610 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 840 280 0 0 {name=Cw3 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 840 270 0 0 {name=l27 sig_type=std_logic lab=sync_b}
C {devices/parax_cap.sym} 1100 280 0 0 {name=Cw4 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l28 sig_type=std_logic lab=take_p}
C {sky130_fd_pr/nfet_01v8.sym} 1620 60 0 0 {name=mnba
L=0.15
W=2.0
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l29 sig_type=std_logic lab=take_b}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l30 sig_type=std_logic lab=take}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {drives the hold gates of the fine flops} 1680 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 60 0 0 {name=mpba
L=0.15
W=4.0
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 90 0 1 {name=l33 sig_type=std_logic lab=take_b}
C {devices/lab_pin.sym} 1860 60 0 0 {name=l34 sig_type=std_logic lab=take}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {twice the pull-down} 1940 20 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1360 280 0 0 {name=Cw5 gnd=VSS value=4f m=1}
C {devices/lab_pin.sym} 1360 270 0 0 {name=l37 sig_type=std_logic lab=take_b}
T {route to the fine flops} 1390 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 420 0 0 {name=mnte
L=0.15
W=2.0
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 390 0 1 {name=l38 sig_type=std_logic lab=take_n}
C {devices/lab_pin.sym} 40 420 0 0 {name=l39 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 80 450 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 420 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {series with both pull-downs, twice their width} 120 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 420 0 0 {name=mpte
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
C {devices/lab_pin.sym} 340 450 0 1 {name=l42 sig_type=std_logic lab=take}
C {devices/lab_pin.sym} 300 420 0 0 {name=l43 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 340 390 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 420 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {static, holds take high in standby so the code flows through} 380 380 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 520 0 0 {name=Cw6 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 580 510 0 0 {name=l46 sig_type=std_logic lab=take_n}
C {devices/parax_cap.sym} 840 520 0 0 {name=Cw7 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 840 510 0 0 {name=l47 sig_type=std_logic lab=en}
T {control route} 870 520 0 0 0.2 0.2 {}
