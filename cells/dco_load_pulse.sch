v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO load pulse: high for the one cycle after a load edge} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=sync}
C {devices/ipin.sym} 120 -120 0 0 {name=p1 lab=held}
C {devices/opin.sym} 240 -120 0 0 {name=p2 lab=take}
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
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {NOR pull-down, four clock-cell gates and the route} 640 20 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 860 90 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {NOR pull-down} 900 20 0 0 0.2 0.2 {}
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
T {route to the four clock cells} 610 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 840 280 0 0 {name=Cw3 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 840 270 0 0 {name=l27 sig_type=std_logic lab=sync_b}
C {devices/parax_cap.sym} 1100 280 0 0 {name=Cw4 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l28 sig_type=std_logic lab=take_p}
