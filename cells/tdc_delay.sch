v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC line element without sampler, for the strobe path and line ends} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=line_in}
C {devices/opin.sym} 120 -120 0 0 {name=p1 lab=line_out}
C {devices/iopin.sym} 240 -120 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 360 -120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=mnline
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
C {devices/lab_pin.sym} 80 30 0 1 {name=l0 sig_type=std_logic lab=line_out}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=line_in}
C {devices/lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {same as the slice} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mpline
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
C {devices/lab_pin.sym} 340 90 0 1 {name=l4 sig_type=std_logic lab=line_out}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=line_in}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {same as the slice} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=mnloadi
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
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=line_in}
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {gate of a slice sampler input} 640 20 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 280 0 0 {name=Cw0 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 60 270 0 0 {name=l20 sig_type=std_logic lab=line_in}
T {half of a 6 um hop} 90 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 280 0 0 {name=Cw1 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l21 sig_type=std_logic lab=line_out}
T {half of a 6 um hop} 350 280 0 0 0.2 0.2 {}
