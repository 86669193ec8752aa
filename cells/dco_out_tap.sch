v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO output tap: buffer that lengthens the high phase} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=in}
C {devices/opin.sym} 120 -120 0 0 {name=p1 lab=out}
C {devices/iopin.sym} 240 -120 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 360 -120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 60 0 0 {name=mnia
L=0.15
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
C {devices/lab_pin.sym} 80 30 0 1 {name=l0 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {minimum, light load on the ring node} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mpia
L=0.15
W=0.68
nf=1
mult=1
ad=0.1972 pd=1.94
as=0.1972 ps=1.94
nrd=0.4265 nrs=0.4265
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 90 0 1 {name=l4 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {weak pull-up, so the output falls late} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 60 0 0 {name=mnoa
L=0.15
W=0.76
nf=1
mult=1
ad=0.2204 pd=2.1
as=0.2204 ps=2.1
nrd=0.3816 nrs=0.3816
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {weak pull-down, so the output falls late, against the short high phase of band 30, which a carry into it runs once at the old fine code} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=mpoa
L=0.15
W=2.3
nf=1
mult=1
ad=0.667 pd=5.18
as=0.667 ps=5.18
nrd=0.1261 nrs=0.1261
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 90 0 1 {name=l12 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 60 0 0 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 860 30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {strong pull-up for an early rise, drives about 10 fF of clock inputs} 900 20 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 280 0 0 {name=Cw0 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 60 270 0 0 {name=l16 sig_type=std_logic lab=in}
T {stub on the ring node} 90 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 280 0 0 {name=Cw1 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l17 sig_type=std_logic lab=mid}
C {devices/parax_cap.sym} 580 280 0 0 {name=Cw2 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 580 270 0 0 {name=l18 sig_type=std_logic lab=out}
T {route to the clock inputs} 610 280 0 0 0.2 0.2 {}
