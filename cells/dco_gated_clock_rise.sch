v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO gated code clock, rising input: load latched while ring_in is high} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=en}
C {devices/ipin.sym} 120 -120 0 0 {name=p1 lab=ring_in}
C {devices/ipin.sym} 960 -120 0 0 {name=p8 lab=load}
C {devices/opin.sym} 240 -120 0 0 {name=p2 lab=ckm}
C {devices/opin.sym} 360 -120 0 0 {name=p3 lab=ckm_b}
C {devices/opin.sym} 480 -120 0 0 {name=p4 lab=cks}
C {devices/opin.sym} 600 -120 0 0 {name=p5 lab=cks_b}
C {devices/iopin.sym} 720 -120 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 840 -120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 60 0 0 {name=mnia
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 80 30 0 1 {name=l0 sig_type=std_logic lab=ring_b}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=ring_in}
C {devices/lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {light load on the ring return} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mpia
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872 pd=3.94
as=0.4872 ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 90 0 1 {name=l4 sig_type=std_logic lab=ring_b}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=ring_in}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {twice the pull-down} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=mnsa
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
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=s_x}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=ring_b}
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=s_s}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {drives two clock gates} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 60 0 0 {name=mnsb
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
C {devices/lab_pin.sym} 860 30 0 1 {name=l12 sig_type=std_logic lab=s_s}
C {devices/lab_pin.sym} 820 60 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 90 0 1 {name=l14 sig_type=std_logic lab=s_l}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {series stack with load} 900 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 0 0 {name=mpsa
L=0.15
W=4
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l16 sig_type=std_logic lab=s_x}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l17 sig_type=std_logic lab=ring_b}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {opening edge, wide so that the select of cell 7 settles before the edge reaches it} 1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=mpsb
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
C {devices/lab_pin.sym} 1380 90 0 1 {name=l20 sig_type=std_logic lab=s_x}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l21 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {static} 1420 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 60 0 0 {name=mnsc
L=0.15
W=3.0
nf=1
mult=1
ad=0.87 pd=6.58
as=0.87 ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l24 sig_type=std_logic lab=cks_b}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l25 sig_type=std_logic lab=s_x}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 60 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {drives the slave gates of its flops and the cks driver} 1680 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 60 0 0 {name=mpsc
L=0.15
W=6.0
nf=1
mult=1
ad=1.74 pd=12.58
as=1.74 ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 90 0 1 {name=l28 sig_type=std_logic lab=cks_b}
C {devices/lab_pin.sym} 1860 60 0 0 {name=l29 sig_type=std_logic lab=s_x}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {twice the pull-down} 1940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 220 0 0 {name=mnsd
L=0.15
W=4.0
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 190 0 1 {name=l32 sig_type=std_logic lab=cks}
C {devices/lab_pin.sym} 40 220 0 0 {name=l33 sig_type=std_logic lab=cks_b}
C {devices/lab_pin.sym} 80 250 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 220 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {drives the slave gates of its flops} 120 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=mpsd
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
C {devices/lab_pin.sym} 340 250 0 1 {name=l36 sig_type=std_logic lab=cks}
C {devices/lab_pin.sym} 300 220 0 0 {name=l37 sig_type=std_logic lab=cks_b}
C {devices/lab_pin.sym} 340 190 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 220 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {twice the pull-down} 380 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 220 0 0 {name=mnma
L=0.15
W=3.0
nf=1
mult=1
ad=0.87 pd=6.58
as=0.87 ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 190 0 1 {name=l40 sig_type=std_logic lab=m_s}
C {devices/lab_pin.sym} 560 220 0 0 {name=l41 sig_type=std_logic lab=s_x}
C {devices/lab_pin.sym} 600 250 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 220 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {early shut, in series with en} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=mnmb
L=0.15
W=3.0
nf=1
mult=1
ad=0.87 pd=6.58
as=0.87 ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 190 0 1 {name=l44 sig_type=std_logic lab=m_s}
C {devices/lab_pin.sym} 820 220 0 0 {name=l45 sig_type=std_logic lab=cks}
C {devices/lab_pin.sym} 860 250 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 220 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {parallel with s_x} 900 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=mnmc
L=0.15
W=3.0
nf=1
mult=1
ad=0.87 pd=6.58
as=0.87 ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l48 sig_type=std_logic lab=ckm_b}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l49 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l50 sig_type=std_logic lab=m_s}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {series enable} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 220 0 0 {name=mpma
L=0.15
W=6.0
nf=1
mult=1
ad=1.74 pd=12.58
as=1.74 ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l52 sig_type=std_logic lab=m_p}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l53 sig_type=std_logic lab=s_x}
C {devices/lab_pin.sym} 1380 190 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {series pull-up, the late edge} 1420 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 220 0 0 {name=mpmb
L=0.15
W=6.0
nf=1
mult=1
ad=1.74 pd=12.58
as=1.74 ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 250 0 1 {name=l56 sig_type=std_logic lab=ckm_b}
C {devices/lab_pin.sym} 1600 220 0 0 {name=l57 sig_type=std_logic lab=cks}
C {devices/lab_pin.sym} 1640 190 0 1 {name=l58 sig_type=std_logic lab=m_p}
C {devices/lab_pin.sym} 1640 220 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {series pull-up, the late edge} 1680 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 220 0 0 {name=mpmc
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
C {devices/lab_pin.sym} 1900 250 0 1 {name=l60 sig_type=std_logic lab=ckm_b}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l61 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {static, opens the master while stopped} 1940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 380 0 0 {name=mnmd
L=0.15
W=4.0
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 350 0 1 {name=l64 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 40 380 0 0 {name=l65 sig_type=std_logic lab=ckm_b}
C {devices/lab_pin.sym} 80 410 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 380 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {drives the master and keeper gates of its flops} 120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 380 0 0 {name=mpmd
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
C {devices/lab_pin.sym} 340 410 0 1 {name=l68 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 300 380 0 0 {name=l69 sig_type=std_logic lab=ckm_b}
C {devices/lab_pin.sym} 340 350 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 380 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {twice the pull-down} 380 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 600 0 0 {name=Cw0 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 60 590 0 0 {name=l72 sig_type=std_logic lab=en}
T {control route} 90 600 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 600 0 0 {name=Cw1 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 320 590 0 0 {name=l73 sig_type=std_logic lab=ring_in}
T {stub on the ring return} 350 600 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 600 0 0 {name=Cw2 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 580 590 0 0 {name=l74 sig_type=std_logic lab=ring_b}
C {devices/parax_cap.sym} 840 600 0 0 {name=Cw3 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 840 590 0 0 {name=l75 sig_type=std_logic lab=cks}
T {spine along the flop row} 870 600 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1100 600 0 0 {name=Cw4 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 1100 590 0 0 {name=l76 sig_type=std_logic lab=cks_b}
T {spine along the flop row} 1130 600 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1360 600 0 0 {name=Cw5 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 1360 590 0 0 {name=l77 sig_type=std_logic lab=ckm}
T {spine along the flop row} 1390 600 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1620 600 0 0 {name=Cw6 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 1620 590 0 0 {name=l78 sig_type=std_logic lab=ckm_b}
T {spine along the flop row} 1650 600 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1880 600 0 0 {name=Cw7 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1880 590 0 0 {name=l79 sig_type=std_logic lab=s_x}
C {devices/parax_cap.sym} 60 760 0 0 {name=Cw8 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 60 750 0 0 {name=l80 sig_type=std_logic lab=s_s}
C {devices/parax_cap.sym} 320 760 0 0 {name=Cw9 gnd=VSS value=0.3f m=1}
C {devices/lab_pin.sym} 320 750 0 0 {name=l81 sig_type=std_logic lab=m_s}
C {devices/parax_cap.sym} 580 760 0 0 {name=Cw10 gnd=VSS value=0.3f m=1}
C {devices/lab_pin.sym} 580 750 0 0 {name=l82 sig_type=std_logic lab=m_p}
C {sky130_fd_pr/nfet_01v8.sym} 60 920 0 0 {name=mnsl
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
C {devices/lab_pin.sym} 80 890 0 1 {name=l90 sig_type=std_logic lab=s_l}
C {devices/lab_pin.sym} 40 920 0 0 {name=l91 sig_type=std_logic lab=load_l}
C {devices/lab_pin.sym} 80 950 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 920 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {third of the series stack, only on the opening edge} 120 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 920 0 0 {name=mpsl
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
C {devices/lab_pin.sym} 340 950 0 1 {name=l94 sig_type=std_logic lab=s_x}
C {devices/lab_pin.sym} 300 920 0 0 {name=l95 sig_type=std_logic lab=load_l}
C {devices/lab_pin.sym} 340 890 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 920 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {static, holds the capture state while load is low} 380 880 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 1000 0 0 {name=Cw20 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 580 990 0 0 {name=l98 sig_type=std_logic lab=load}
T {load route} 610 1000 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 840 1000 0 0 {name=Cw21 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 840 990 0 0 {name=l99 sig_type=std_logic lab=s_l}
C {sky130_fd_pr/nfet_01v8.sym} 60 1120 0 0 {name=mnlt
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
C {devices/lab_pin.sym} 80 1090 0 1 {name=l100 sig_type=std_logic lab=load_m}
C {devices/lab_pin.sym} 40 1120 0 0 {name=l101 sig_type=std_logic lab=ring_in}
C {devices/lab_pin.sym} 80 1150 0 1 {name=l102 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 80 1120 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {latch gate, open while ring_in is high} 120 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1120 0 0 {name=mplt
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
C {devices/lab_pin.sym} 340 1150 0 1 {name=l104 sig_type=std_logic lab=load_m}
C {devices/lab_pin.sym} 300 1120 0 0 {name=l105 sig_type=std_logic lab=ring_b}
C {devices/lab_pin.sym} 340 1090 0 1 {name=l106 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 340 1120 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {latch gate} 380 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1120 0 0 {name=mnla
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
C {devices/lab_pin.sym} 600 1090 0 1 {name=l108 sig_type=std_logic lab=load_mb}
C {devices/lab_pin.sym} 560 1120 0 0 {name=l109 sig_type=std_logic lab=load_m}
C {devices/lab_pin.sym} 600 1150 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 1120 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {minimum, the held node sees only this gate} 640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1120 0 0 {name=mpla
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
C {devices/lab_pin.sym} 860 1150 0 1 {name=l112 sig_type=std_logic lab=load_mb}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l113 sig_type=std_logic lab=load_m}
C {devices/lab_pin.sym} 860 1090 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1120 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {twice the pull-down} 900 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1120 0 0 {name=mnlb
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
C {devices/lab_pin.sym} 1120 1090 0 1 {name=l116 sig_type=std_logic lab=load_l}
C {devices/lab_pin.sym} 1080 1120 0 0 {name=l117 sig_type=std_logic lab=load_mb}
C {devices/lab_pin.sym} 1120 1150 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1120 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {drives the two gate inputs beside it} 1160 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1120 0 0 {name=mplb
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
C {devices/lab_pin.sym} 1380 1150 0 1 {name=l120 sig_type=std_logic lab=load_l}
C {devices/lab_pin.sym} 1340 1120 0 0 {name=l121 sig_type=std_logic lab=load_mb}
C {devices/lab_pin.sym} 1380 1090 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1120 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {twice the pull-down} 1420 1080 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 1280 0 0 {name=Cw22 gnd=VSS value=0.3f m=1}
C {devices/lab_pin.sym} 60 1270 0 0 {name=l124 sig_type=std_logic lab=load_m}
C {devices/parax_cap.sym} 320 1280 0 0 {name=Cw23 gnd=VSS value=0.3f m=1}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l125 sig_type=std_logic lab=load_mb}
C {devices/parax_cap.sym} 580 1280 0 0 {name=Cw24 gnd=VSS value=0.3f m=1}
C {devices/lab_pin.sym} 580 1270 0 0 {name=l126 sig_type=std_logic lab=load_l}
