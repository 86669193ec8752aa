v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC strobe driver for 32 slice flops} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=in}
C {devices/opin.sym} 120 -120 0 0 {name=p1 lab=out}
C {devices/iopin.sym} 240 -120 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 360 -120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=mnfirst
L=0.15
W=3.0
nf=2
mult=1
ad=0.435 pd=3.58
as=0.87 ps=7.16
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 30 0 1 {name=l0 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {about one line load on the last delay element} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mpfirst
L=0.15
W=7.0
nf=2
mult=1
ad=1.015 pd=7.58
as=2.03 ps=15.16
nrd=0.04143 nrs=0.04143
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 90 0 1 {name=l4 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {rise matched to fall} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=mnout
L=0.15
W=14
nf=6
mult=1
ad=2.03 pd=15.74
as=2.707 ps=20.99
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {sharp strobe edge into 32 flops and the spine} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=mpout
L=0.15
W=33
nf=6
mult=1
ad=4.785 pd=34.74
as=6.38 ps=46.32
nrd=0.008788 nrs=0.008788
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 90 0 1 {name=l12 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 60 0 0 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 860 30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {rise matched to fall} 900 20 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 280 0 0 {name=Cw0 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 60 270 0 0 {name=l16 sig_type=std_logic lab=in}
T {half of a 6 um hop} 90 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 280 0 0 {name=Cw1 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l17 sig_type=std_logic lab=mid}
T {stage to stage} 350 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 280 0 0 {name=Cw2 gnd=VSS value=30f m=1}
C {devices/lab_pin.sym} 580 270 0 0 {name=l18 sig_type=std_logic lab=out}
T {strobe spine along 32 slices} 610 280 0 0 0.2 0.2 {}
