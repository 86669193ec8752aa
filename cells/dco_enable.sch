v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO enable: AND that closes the ring and parks it low} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=en}
C {devices/ipin.sym} 120 -120 0 0 {name=p1 lab=ring_in}
C {devices/opin.sym} 240 -120 0 0 {name=p2 lab=ring_out}
C {devices/iopin.sym} 360 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 480 -120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 60 0 0 {name=mnra
L=0.15
W=2.5
nf=1
mult=1
ad=0.725 pd=5.58
as=0.725 ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 80 30 0 1 {name=l0 sig_type=std_logic lab=ring_x}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=ring_in}
C {devices/lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=ring_s}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {ring input next to the output, low threshold for the late edge from the return line} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 60 0 0 {name=mnen
L=0.15
W=6.0
nf=1
mult=1
ad=1.74 pd=12.58
as=1.74 ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 30 0 1 {name=l4 sig_type=std_logic lab=ring_s}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 340 90 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {static enable, wide so the series pair costs little} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 60 0 0 {name=mpra
L=0.15
W=3.0
nf=1
mult=1
ad=0.87 pd=6.58
as=0.87 ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 90 0 1 {name=l8 sig_type=std_logic lab=ring_x}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=ring_in}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {single device against the series pull-down; its gate loads ring_in} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=mpen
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
C {devices/lab_pin.sym} 860 90 0 1 {name=l12 sig_type=std_logic lab=ring_x}
C {devices/lab_pin.sym} 820 60 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {only parks the ring, not in the loop} 900 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 60 0 0 {name=mnro
L=0.15
W=3.5
nf=1
mult=1
ad=1.015 pd=7.58
as=1.015 ps=7.58
nrd=0.08286 nrs=0.08286
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l16 sig_type=std_logic lab=ring_out}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l17 sig_type=std_logic lab=ring_x}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {drives the fine stage driver and two taps} 1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=mpro
L=0.15
W=7.0
nf=1
mult=1
ad=2.03 pd=14.58
as=2.03 ps=14.58
nrd=0.04143 nrs=0.04143
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l20 sig_type=std_logic lab=ring_out}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l21 sig_type=std_logic lab=ring_x}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {twice the pull-down} 1420 20 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 280 0 0 {name=Cw0 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 60 270 0 0 {name=l24 sig_type=std_logic lab=en}
T {control route} 90 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 280 0 0 {name=Cw1 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l25 sig_type=std_logic lab=ring_in}
T {return from the coarse line} 350 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 280 0 0 {name=Cw2 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 580 270 0 0 {name=l26 sig_type=std_logic lab=ring_out}
T {to the fine stage} 610 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 840 280 0 0 {name=Cw3 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 840 270 0 0 {name=l27 sig_type=std_logic lab=ring_x}
C {devices/parax_cap.sym} 1100 280 0 0 {name=Cw4 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l28 sig_type=std_logic lab=ring_s}
