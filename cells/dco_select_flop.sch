v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO select flop: code flop with a select driver} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=d}
C {devices/opin.sym} 120 -120 0 0 {name=p1 lab=q}
C {devices/ipin.sym} 240 -120 0 0 {name=p2 lab=ckm}
C {devices/ipin.sym} 360 -120 0 0 {name=p3 lab=ckm_b}
C {devices/ipin.sym} 480 -120 0 0 {name=p4 lab=cks}
C {devices/ipin.sym} 600 -120 0 0 {name=p5 lab=cks_b}
C {devices/iopin.sym} 720 -120 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 840 -120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=mnmt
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
C {devices/lab_pin.sym} 80 30 0 1 {name=l0 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=ckm_b}
C {devices/lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {transmission gate, minimum} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mpmt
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
C {devices/lab_pin.sym} 340 90 0 1 {name=l4 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {transmission gate, minimum} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=mnmi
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
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {minimum, drives the slave gate} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=mpmi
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
C {devices/lab_pin.sym} 860 90 0 1 {name=l12 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 820 60 0 0 {name=l13 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 860 30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {twice the pull-down} 900 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 0 0 {name=mpka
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
C {devices/lab_pin.sym} 1120 90 0 1 {name=l16 sig_type=std_logic lab=m_pu}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l17 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {keeper regenerates a value caught mid-edge} 1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=mpkb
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
C {devices/lab_pin.sym} 1380 90 0 1 {name=l20 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l21 sig_type=std_logic lab=ckm_b}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l22 sig_type=std_logic lab=m_pu}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {keeper, off while open} 1420 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 60 0 0 {name=mnkb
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
C {devices/lab_pin.sym} 1640 30 0 1 {name=l24 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l25 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l26 sig_type=std_logic lab=m_pd}
C {devices/lab_pin.sym} 1640 60 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {keeper, off while open} 1680 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 60 0 0 {name=mnka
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
C {devices/lab_pin.sym} 1900 30 0 1 {name=l28 sig_type=std_logic lab=m_pd}
C {devices/lab_pin.sym} 1860 60 0 0 {name=l29 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1900 90 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {keeper} 1940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 220 0 0 {name=mnst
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
C {devices/lab_pin.sym} 80 190 0 1 {name=l32 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 40 220 0 0 {name=l33 sig_type=std_logic lab=cks}
C {devices/lab_pin.sym} 80 250 0 1 {name=l34 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 80 220 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {transmission gate, minimum} 120 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=mpst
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
C {devices/lab_pin.sym} 340 250 0 1 {name=l36 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 300 220 0 0 {name=l37 sig_type=std_logic lab=cks_b}
C {devices/lab_pin.sym} 340 190 0 1 {name=l38 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 340 220 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {transmission gate, minimum} 380 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 220 0 0 {name=mnsi
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872 pd=3.94
as=0.4872 ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 190 0 1 {name=l40 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 560 220 0 0 {name=l41 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 600 250 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 220 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {twice the code flop: 18 to 25 um of select gates must switch before the edge reaches the cell} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=mpsi
L=0.15
W=3.36
nf=1
mult=1
ad=0.9744 pd=7.3
as=0.9744 ps=7.3
nrd=0.0863 nrs=0.0863
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 250 0 1 {name=l44 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 220 0 0 {name=l45 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 860 190 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 220 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {twice the pull-down} 900 180 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 440 0 0 {name=Cw0 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 60 430 0 0 {name=l48 sig_type=std_logic lab=d}
T {code route from the pins} 90 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 440 0 0 {name=Cw1 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 320 430 0 0 {name=l49 sig_type=std_logic lab=q}
T {to the select inputs of the cell beside the flop} 350 440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 440 0 0 {name=Cw2 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 580 430 0 0 {name=l50 sig_type=std_logic lab=ckm}
C {devices/parax_cap.sym} 840 440 0 0 {name=Cw3 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 840 430 0 0 {name=l51 sig_type=std_logic lab=ckm_b}
C {devices/parax_cap.sym} 1100 440 0 0 {name=Cw4 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l52 sig_type=std_logic lab=cks}
C {devices/parax_cap.sym} 1360 440 0 0 {name=Cw5 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l53 sig_type=std_logic lab=cks_b}
C {devices/parax_cap.sym} 1620 440 0 0 {name=Cw6 gnd=VSS value=0.3f m=1}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l54 sig_type=std_logic lab=m}
C {devices/parax_cap.sym} 1880 440 0 0 {name=Cw7 gnd=VSS value=0.3f m=1}
C {devices/lab_pin.sym} 1880 430 0 0 {name=l55 sig_type=std_logic lab=mb}
C {devices/parax_cap.sym} 60 600 0 0 {name=Cw8 gnd=VSS value=0.3f m=1}
C {devices/lab_pin.sym} 60 590 0 0 {name=l56 sig_type=std_logic lab=s}
C {devices/parax_cap.sym} 320 600 0 0 {name=Cw9 gnd=VSS value=0.1f m=1}
C {devices/lab_pin.sym} 320 590 0 0 {name=l57 sig_type=std_logic lab=m_pu}
C {devices/parax_cap.sym} 580 600 0 0 {name=Cw10 gnd=VSS value=0.1f m=1}
C {devices/lab_pin.sym} 580 590 0 0 {name=l58 sig_type=std_logic lab=m_pd}
