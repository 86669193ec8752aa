v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock spine buffer: four tapered inverters, non-inverting} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=in}
C {devices/opin.sym} 120 -120 0 0 {name=p1 lab=out}
C {devices/iopin.sym} 240 -120 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 360 -120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=mn1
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
C {devices/lab_pin.sym} 80 30 0 1 {name=l0 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {light load on the DCO output node} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mp1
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
C {devices/lab_pin.sym} 340 90 0 1 {name=l4 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {twice the pull-down} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=mn2
L=0.15
W=1.75
nf=1
mult=1
ad=0.5075 pd=4.08
as=0.5075 ps=4.08
nrd=0.1657 nrs=0.1657
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {taper} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=mp2
L=0.15
W=3.5
nf=1
mult=1
ad=1.015 pd=7.58
as=1.015 ps=7.58
nrd=0.08286 nrs=0.08286
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 90 0 1 {name=l12 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 820 60 0 0 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 860 30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {twice the pull-down} 900 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=mn3
L=0.15
W=4.8
nf=2
mult=1
ad=0.696 pd=5.38
as=1.392 ps=10.76
nrd=0.06042 nrs=0.06042
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l16 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l17 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {taper} 1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=mp3
L=0.15
W=9.6
nf=4
mult=1
ad=1.392 pd=10.76
as=2.088 ps=16.14
nrd=0.03021 nrs=0.03021
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l20 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l21 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {twice the pull-down} 1420 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 60 0 0 {name=mn4
L=0.15
W=13
nf=4
mult=1
ad=1.885 pd=14.16
as=2.827 ps=21.24
nrd=0.02231 nrs=0.02231
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l24 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l25 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 60 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {150 fF spine, 20 to 80 % near 70 ps at ss_hot, margin for wire R} 1680 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 60 0 0 {name=mp4
L=0.15
W=26
nf=8
mult=1
ad=3.77 pd=28.32
as=4.712 ps=35.4
nrd=0.01115 nrs=0.01115
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 90 0 1 {name=l28 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1860 60 0 0 {name=l29 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {twice the pull-down} 1940 20 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 280 0 0 {name=Cw0 gnd=VSS value=1.5f m=1}
C {devices/lab_pin.sym} 60 270 0 0 {name=l32 sig_type=std_logic lab=in}
T {input stub} 90 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 280 0 0 {name=Cw1 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l33 sig_type=std_logic lab=a}
C {devices/parax_cap.sym} 580 280 0 0 {name=Cw2 gnd=VSS value=1.5f m=1}
C {devices/lab_pin.sym} 580 270 0 0 {name=l34 sig_type=std_logic lab=b}
C {devices/parax_cap.sym} 840 280 0 0 {name=Cw3 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 840 270 0 0 {name=l35 sig_type=std_logic lab=c}
T {across the wide last stage} 870 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1100 280 0 0 {name=Cw4 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l36 sig_type=std_logic lab=out}
T {to the spine tap} 1130 280 0 0 0.2 0.2 {}
