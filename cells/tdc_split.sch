v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC line entry: input buffer, then a rising and a falling rail in step} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=in}
C {devices/opin.sym} 120 -120 0 0 {name=p1 lab=out_rise}
C {devices/opin.sym} 240 -120 0 0 {name=p2 lab=out_fall}
C {devices/iopin.sym} 360 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 480 -120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=mnfirst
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
C {devices/lab_pin.sym} 80 30 0 1 {name=l0 sig_type=std_logic lab=first_fall}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {half the line inverter, so its delay matches the pass gate} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mpfirst
L=0.15
W=4.7
nf=1
mult=1
ad=1.363 pd=9.98
as=1.363 ps=9.98
nrd=0.0617 nrs=0.0617
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 90 0 1 {name=l4 sig_type=std_logic lab=first_fall}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {rise matched to fall} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=mnpass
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
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=first_rise}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {always-on pass gate in place of an inverter, skew under 6 ps at every corner} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=mppass
L=0.15
W=4.7
nf=1
mult=1
ad=1.363 pd=9.98
as=1.363 ps=9.98
nrd=0.0617 nrs=0.0617
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 90 0 1 {name=l12 sig_type=std_logic lab=first_rise}
C {devices/lab_pin.sym} 820 60 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 30 0 1 {name=l14 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {pass gate} 900 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=mnrise
L=0.15
W=4.0
nf=2
mult=1
ad=0.58 pd=4.58
as=1.16 ps=9.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l16 sig_type=std_logic lab=out_fall}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l17 sig_type=std_logic lab=first_rise}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {same as the slice, so slice 0 sees the drive of the others} 1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=mprise
L=0.15
W=9.4
nf=2
mult=1
ad=1.363 pd=9.98
as=2.726 ps=19.96
nrd=0.03085 nrs=0.03085
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l20 sig_type=std_logic lab=out_fall}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l21 sig_type=std_logic lab=first_rise}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {same as the slice} 1420 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 60 0 0 {name=mnfall
L=0.15
W=4.0
nf=2
mult=1
ad=0.58 pd=4.58
as=1.16 ps=9.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l24 sig_type=std_logic lab=out_rise}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l25 sig_type=std_logic lab=first_fall}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 60 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {same as the slice} 1680 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 60 0 0 {name=mpfall
L=0.15
W=9.4
nf=2
mult=1
ad=1.363 pd=9.98
as=2.726 ps=19.96
nrd=0.03085 nrs=0.03085
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 90 0 1 {name=l28 sig_type=std_logic lab=out_rise}
C {devices/lab_pin.sym} 1860 60 0 0 {name=l29 sig_type=std_logic lab=first_fall}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {same as the slice} 1940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 220 0 0 {name=mnkeepr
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
C {devices/lab_pin.sym} 80 190 0 1 {name=l32 sig_type=std_logic lab=out_fall}
C {devices/lab_pin.sym} 40 220 0 0 {name=l33 sig_type=std_logic lab=out_rise}
C {devices/lab_pin.sym} 80 250 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 220 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {weak cross-coupling pulls the rails into step before slice 0} 120 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=mpkeepr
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
C {devices/lab_pin.sym} 340 250 0 1 {name=l36 sig_type=std_logic lab=out_fall}
C {devices/lab_pin.sym} 300 220 0 0 {name=l37 sig_type=std_logic lab=out_rise}
C {devices/lab_pin.sym} 340 190 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 220 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {cross-coupling} 380 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 220 0 0 {name=mnkeepf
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
C {devices/lab_pin.sym} 600 190 0 1 {name=l40 sig_type=std_logic lab=out_rise}
C {devices/lab_pin.sym} 560 220 0 0 {name=l41 sig_type=std_logic lab=out_fall}
C {devices/lab_pin.sym} 600 250 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 220 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {cross-coupling} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=mpkeepf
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
C {devices/lab_pin.sym} 860 250 0 1 {name=l44 sig_type=std_logic lab=out_rise}
C {devices/lab_pin.sym} 820 220 0 0 {name=l45 sig_type=std_logic lab=out_fall}
C {devices/lab_pin.sym} 860 190 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 220 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {cross-coupling} 900 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=mnbufa
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 pd=3.58
as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l53 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l54 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {small input load, so the edges inside do not depend on the driver of the pin} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 220 0 0 {name=mpbufa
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
C {devices/lab_pin.sym} 1380 250 0 1 {name=l57 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l58 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1380 190 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {rise matched to fall} 1420 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 220 0 0 {name=mnbufb
L=0.15
W=4.0
nf=2
mult=1
ad=0.58 pd=4.58
as=1.16 ps=9.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 190 0 1 {name=l61 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1600 220 0 0 {name=l62 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1640 250 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 220 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {sharp edge into both first stages} 1680 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 220 0 0 {name=mpbufb
L=0.15
W=9.4
nf=2
mult=1
ad=1.363 pd=9.98
as=2.726 ps=19.96
nrd=0.03085 nrs=0.03085
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l65 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l66 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {rise matched to fall} 1940 180 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 440 0 0 {name=Cw0 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 60 430 0 0 {name=l48 sig_type=std_logic lab=in}
T {pin to the input buffer} 90 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 440 0 0 {name=Cw1 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 320 430 0 0 {name=l49 sig_type=std_logic lab=first_rise}
C {devices/parax_cap.sym} 580 440 0 0 {name=Cw2 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 580 430 0 0 {name=l50 sig_type=std_logic lab=first_fall}
C {devices/parax_cap.sym} 840 440 0 0 {name=Cw3 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 840 430 0 0 {name=l51 sig_type=std_logic lab=out_rise}
T {half of a 6 um hop} 870 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1100 440 0 0 {name=Cw4 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l52 sig_type=std_logic lab=out_fall}
T {half of a 6 um hop} 1130 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1360 440 0 0 {name=Cw5 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l69 sig_type=std_logic lab=in_n}
C {devices/parax_cap.sym} 1620 440 0 0 {name=Cw6 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l70 sig_type=std_logic lab=drive}
T {to both first stages} 1650 440 0 0 0.2 0.2 {}
