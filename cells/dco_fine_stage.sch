v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO fine stage: buffer pair loaded by segmented NAND varactors} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=in}
C {devices/opin.sym} 120 -120 0 0 {name=p1 lab=out}
C {devices/ipin.sym} 240 -120 0 0 {name=p2 lab=seg14}
C {devices/ipin.sym} 240 -100 0 0 {name=p3 lab=seg13}
C {devices/ipin.sym} 240 -80 0 0 {name=p4 lab=seg12}
C {devices/ipin.sym} 240 -60 0 0 {name=p5 lab=seg11}
C {devices/ipin.sym} 240 -40 0 0 {name=p6 lab=seg10}
C {devices/ipin.sym} 360 -120 0 0 {name=p7 lab=seg9}
C {devices/ipin.sym} 360 -100 0 0 {name=p8 lab=seg8}
C {devices/ipin.sym} 360 -80 0 0 {name=p9 lab=seg7}
C {devices/ipin.sym} 360 -60 0 0 {name=p10 lab=seg6}
C {devices/ipin.sym} 360 -40 0 0 {name=p11 lab=seg5}
C {devices/ipin.sym} 480 -120 0 0 {name=p12 lab=seg4}
C {devices/ipin.sym} 480 -100 0 0 {name=p13 lab=seg3}
C {devices/ipin.sym} 480 -80 0 0 {name=p14 lab=seg2}
C {devices/ipin.sym} 480 -60 0 0 {name=p15 lab=seg1}
C {devices/ipin.sym} 480 -40 0 0 {name=p16 lab=seg0}
C {devices/ipin.sym} 600 -120 0 0 {name=p17 lab=fine4}
C {devices/ipin.sym} 600 -100 0 0 {name=p18 lab=fine3}
C {devices/ipin.sym} 600 -80 0 0 {name=p19 lab=fine2}
C {devices/ipin.sym} 600 -60 0 0 {name=p20 lab=fine1}
C {devices/ipin.sym} 600 -40 0 0 {name=p21 lab=fine0}
C {devices/iopin.sym} 720 -120 0 0 {name=p22 lab=VDD}
C {devices/iopin.sym} 840 -120 0 0 {name=p23 lab=VSS}
T {-------------------------------------------------------------- buffer pair} 0 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=mnd1
L=0.15
W=2.6
nf=1
mult=1
ad=0.754 pd=5.78
as=0.754 ps=5.78
nrd=0.1115 nrs=0.1115
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 30 0 1 {name=l0 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 40 60 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 80 90 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {weak on purpose, sized with the bank for the range} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mpd1
L=0.15
W=5.2
nf=1
mult=1
ad=1.508 pd=10.98
as=1.508 ps=10.98
nrd=0.05577 nrs=0.05577
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 90 0 1 {name=l4 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 300 60 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {twice the pull-down} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=mnd2
L=0.15
W=1.3
nf=1
mult=1
ad=0.377 pd=3.18
as=0.377 ps=3.18
nrd=0.2231 nrs=0.2231
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 560 60 0 0 {name=l9 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 600 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {small input on tune; its delay follows the tune slope and adds to the range} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=mpd2
L=0.15
W=2.6
nf=1
mult=1
ad=0.754 pd=5.78
as=0.754 ps=5.78
nrd=0.1115 nrs=0.1115
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 90 0 1 {name=l12 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 60 0 0 {name=l13 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 860 30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 60 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {twice the pull-down} 900 20 0 0 0.2 0.2 {}
T {-------------------------------------------------------------- segments, 32 codes each} 0 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 220 0 0 {name=mnc_seg[14:0]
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
C {devices/lab_pin.sym} 80 190 0 1 {name=l16 sig_type=std_logic lab=load_seg[14:0]}
C {devices/lab_pin.sym} 40 220 0 0 {name=l17 sig_type=std_logic lab=seg14,seg13,seg12,seg11,seg10,seg9,seg8,seg7,seg6,seg5,seg4,seg3,seg2,seg1,seg0}
C {devices/lab_pin.sym} 80 250 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 220 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {minimum, static while the ring runs} 120 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=mpc_seg[14:0]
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
C {devices/lab_pin.sym} 340 250 0 1 {name=l20 sig_type=std_logic lab=load_seg[14:0]}
C {devices/lab_pin.sym} 300 220 0 0 {name=l21 sig_type=std_logic lab=seg14,seg13,seg12,seg11,seg10,seg9,seg8,seg7,seg6,seg5,seg4,seg3,seg2,seg1,seg0}
C {devices/lab_pin.sym} 340 190 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 220 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {minimum} 380 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 220 0 0 {name=mnv_seg_a[14:0]
L=1
W=0.9
nf=1
mult=1
ad=0.261 pd=2.38
as=0.261 ps=2.38
nrd=0.3222 nrs=0.3222
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 190 0 1 {name=l24 sig_type=std_logic lab=vo_seg[14:0]}
C {devices/lab_pin.sym} 560 220 0 0 {name=l25 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 600 250 0 1 {name=l26 sig_type=std_logic lab=vs_seg[14:0]}
C {devices/lab_pin.sym} 600 220 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {unit varactor of 16 codes; two in parallel make a segment} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 220 0 0 {name=mnv_seg_b[14:0]
L=1
W=0.9
nf=1
mult=1
ad=0.261 pd=2.38
as=0.261 ps=2.38
nrd=0.3222 nrs=0.3222
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 190 0 1 {name=l28 sig_type=std_logic lab=vo_seg[14:0]}
C {devices/lab_pin.sym} 820 220 0 0 {name=l29 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 860 250 0 1 {name=l30 sig_type=std_logic lab=vs_seg[14:0]}
C {devices/lab_pin.sym} 860 220 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {second unit, in parallel with mnv_seg_a} 900 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=mns_seg_a[14:0]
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
C {devices/lab_pin.sym} 1120 190 0 1 {name=l32 sig_type=std_logic lab=vs_seg[14:0]}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l33 sig_type=std_logic lab=load_seg[14:0]}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {source switch, one per unit as in bit 4} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 220 0 0 {name=mns_seg_b[14:0]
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
C {devices/lab_pin.sym} 1380 190 0 1 {name=l36 sig_type=std_logic lab=vs_seg[14:0]}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l37 sig_type=std_logic lab=load_seg[14:0]}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {source switch of the second unit} 1420 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 220 0 0 {name=mpv_seg[14:0]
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
C {devices/lab_pin.sym} 1640 250 0 1 {name=l40 sig_type=std_logic lab=vo_seg[14:0]}
C {devices/lab_pin.sym} 1600 220 0 0 {name=l41 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 1640 190 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 220 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {NAND pull-up, one per segment as it loads tune} 1680 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 220 0 0 {name=mps_seg[14:0]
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
C {devices/lab_pin.sym} 1900 250 0 1 {name=l44 sig_type=std_logic lab=vo_seg[14:0]}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l45 sig_type=std_logic lab=load_seg[14:0]}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {holds the output high when off, minimum} 1940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 380 0 0 {name=mpk_seg[14:0]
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
C {devices/lab_pin.sym} 80 410 0 1 {name=l48 sig_type=std_logic lab=vs_seg[14:0]}
C {devices/lab_pin.sym} 40 380 0 0 {name=l49 sig_type=std_logic lab=load_seg[14:0]}
C {devices/lab_pin.sym} 80 350 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 380 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {holds the source high when off, minimum} 120 340 0 0 0.2 0.2 {}
T {-------------------------------------------------------------- bit 4, half a segment} 0 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 540 0 0 {name=mnc4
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
C {devices/lab_pin.sym} 80 510 0 1 {name=l52 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 40 540 0 0 {name=l53 sig_type=std_logic lab=fine4}
C {devices/lab_pin.sym} 80 570 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 540 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {minimum} 120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 540 0 0 {name=mpc4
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
C {devices/lab_pin.sym} 340 570 0 1 {name=l56 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 300 540 0 0 {name=l57 sig_type=std_logic lab=fine4}
C {devices/lab_pin.sym} 340 510 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 540 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {minimum} 380 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 540 0 0 {name=mnv4
L=1
W=0.88
nf=1
mult=1
ad=0.2552 pd=2.34
as=0.2552 ps=2.34
nrd=0.3295 nrs=0.3295
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 510 0 1 {name=l60 sig_type=std_logic lab=vo4}
C {devices/lab_pin.sym} 560 540 0 0 {name=l61 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 600 570 0 1 {name=l62 sig_type=std_logic lab=vs4}
C {devices/lab_pin.sym} 600 540 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {the unit, 0.02 um narrower so that bits 0 to 4 come to one code under a segment, as measured} 640 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 540 0 0 {name=mns4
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
C {devices/lab_pin.sym} 1120 510 0 1 {name=l64 sig_type=std_logic lab=vs4}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l65 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {source switch, the same as a segment unit} 1160 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 540 0 0 {name=mpv4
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
C {devices/lab_pin.sym} 1380 570 0 1 {name=l68 sig_type=std_logic lab=vo4}
C {devices/lab_pin.sym} 1340 540 0 0 {name=l69 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 1380 510 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 540 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {NAND pull-up, minimum as it loads tune} 1420 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 540 0 0 {name=mps4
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
C {devices/lab_pin.sym} 1640 570 0 1 {name=l72 sig_type=std_logic lab=vo4}
C {devices/lab_pin.sym} 1600 540 0 0 {name=l73 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 1640 510 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 540 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {holds the output high when off, minimum} 1680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 540 0 0 {name=mpk4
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
C {devices/lab_pin.sym} 1900 570 0 1 {name=l76 sig_type=std_logic lab=vs4}
C {devices/lab_pin.sym} 1860 540 0 0 {name=l77 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 1900 510 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 540 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {holds the source high when off, minimum} 1940 500 0 0 0.2 0.2 {}
T {-------------------------------------------------------------- bits 3 and 2} 0 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 700 0 0 {name=mnc3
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
C {devices/lab_pin.sym} 80 670 0 1 {name=l80 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 40 700 0 0 {name=l81 sig_type=std_logic lab=fine3}
C {devices/lab_pin.sym} 80 730 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 700 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {minimum} 120 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 700 0 0 {name=mpc3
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
C {devices/lab_pin.sym} 340 730 0 1 {name=l84 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 300 700 0 0 {name=l85 sig_type=std_logic lab=fine3}
C {devices/lab_pin.sym} 340 670 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 700 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {minimum} 380 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 700 0 0 {name=mnv3
L=0.98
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
C {devices/lab_pin.sym} 600 670 0 1 {name=l88 sig_type=std_logic lab=vo3}
C {devices/lab_pin.sym} 560 700 0 0 {name=l89 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 600 730 0 1 {name=l90 sig_type=std_logic lab=vs3}
C {devices/lab_pin.sym} 600 700 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {8 codes, minimum width, length set from the measured carry 7 to 8} 640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=mns3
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
C {devices/lab_pin.sym} 1120 670 0 1 {name=l92 sig_type=std_logic lab=vs3}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l93 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {source switch, minimum} 1160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 700 0 0 {name=mpv3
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
C {devices/lab_pin.sym} 1380 730 0 1 {name=l96 sig_type=std_logic lab=vo3}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l97 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 1380 670 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 700 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {NAND pull-up, minimum as it loads tune} 1420 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 700 0 0 {name=mps3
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
C {devices/lab_pin.sym} 1640 730 0 1 {name=l100 sig_type=std_logic lab=vo3}
C {devices/lab_pin.sym} 1600 700 0 0 {name=l101 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 1640 670 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {holds the output high when off, minimum} 1680 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 700 0 0 {name=mpk3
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
C {devices/lab_pin.sym} 1900 730 0 1 {name=l104 sig_type=std_logic lab=vs3}
C {devices/lab_pin.sym} 1860 700 0 0 {name=l105 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 1900 670 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 700 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {holds the source high when off, minimum} 1940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 860 0 0 {name=mnc2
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
C {devices/lab_pin.sym} 80 830 0 1 {name=l108 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 40 860 0 0 {name=l109 sig_type=std_logic lab=fine2}
C {devices/lab_pin.sym} 80 890 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 860 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {minimum} 120 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 860 0 0 {name=mpc2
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
C {devices/lab_pin.sym} 340 890 0 1 {name=l112 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 300 860 0 0 {name=l113 sig_type=std_logic lab=fine2}
C {devices/lab_pin.sym} 340 830 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 860 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {minimum} 380 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 860 0 0 {name=mnv2
L=0.41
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
C {devices/lab_pin.sym} 600 830 0 1 {name=l116 sig_type=std_logic lab=vo2}
C {devices/lab_pin.sym} 560 860 0 0 {name=l117 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 600 890 0 1 {name=l118 sig_type=std_logic lab=vs2}
C {devices/lab_pin.sym} 600 860 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {4 codes, minimum width, length set from the measured carry 3 to 4} 640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 860 0 0 {name=mns2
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
C {devices/lab_pin.sym} 1120 830 0 1 {name=l120 sig_type=std_logic lab=vs2}
C {devices/lab_pin.sym} 1080 860 0 0 {name=l121 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 1120 890 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 860 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {source switch, minimum} 1160 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 860 0 0 {name=mpv2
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
C {devices/lab_pin.sym} 1380 890 0 1 {name=l124 sig_type=std_logic lab=vo2}
C {devices/lab_pin.sym} 1340 860 0 0 {name=l125 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 1380 830 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 860 0 1 {name=l127 sig_type=std_logic lab=VDD}
T {NAND pull-up, minimum as it loads tune} 1420 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 860 0 0 {name=mps2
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
C {devices/lab_pin.sym} 1640 890 0 1 {name=l128 sig_type=std_logic lab=vo2}
C {devices/lab_pin.sym} 1600 860 0 0 {name=l129 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 1640 830 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 860 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {holds the output high when off, minimum} 1680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 860 0 0 {name=mpk2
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
C {devices/lab_pin.sym} 1900 890 0 1 {name=l132 sig_type=std_logic lab=vs2}
C {devices/lab_pin.sym} 1860 860 0 0 {name=l133 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 860 0 1 {name=l135 sig_type=std_logic lab=VDD}
T {holds the source high when off, minimum} 1940 820 0 0 0.2 0.2 {}
T {-------------------------------------------------------------- bits 1 and 0, difference pairs} 0 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1020 0 0 {name=mnc1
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
C {devices/lab_pin.sym} 80 990 0 1 {name=l136 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 40 1020 0 0 {name=l137 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 80 1050 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 1020 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {minimum} 120 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1020 0 0 {name=mpc1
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
C {devices/lab_pin.sym} 340 1050 0 1 {name=l140 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 300 1020 0 0 {name=l141 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 340 990 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 1020 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {minimum} 380 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 1020 0 0 {name=mnv1
L=0.5
W=0.58
nf=1
mult=1
ad=0.1682 pd=1.74
as=0.1682 ps=1.74
nrd=0.5 nrs=0.5
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 990 0 1 {name=l144 sig_type=std_logic lab=vo1}
C {devices/lab_pin.sym} 560 1020 0 0 {name=l145 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 600 1050 0 1 {name=l146 sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 600 1020 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {2 codes wider than mnv1p, width set from the measured carry 1 to 2} 640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1020 0 0 {name=mns1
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
C {devices/lab_pin.sym} 1120 990 0 1 {name=l148 sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 1080 1020 0 0 {name=l149 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 1120 1050 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1020 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {source switch, minimum} 1160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1020 0 0 {name=mpv1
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
C {devices/lab_pin.sym} 1380 1050 0 1 {name=l152 sig_type=std_logic lab=vo1}
C {devices/lab_pin.sym} 1340 1020 0 0 {name=l153 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 1380 990 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1020 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {NAND pull-up, minimum as it loads tune} 1420 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 1020 0 0 {name=mps1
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
C {devices/lab_pin.sym} 1640 1050 0 1 {name=l156 sig_type=std_logic lab=vo1}
C {devices/lab_pin.sym} 1600 1020 0 0 {name=l157 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 1640 990 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 1020 0 1 {name=l159 sig_type=std_logic lab=VDD}
T {holds the output high when off, minimum} 1680 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1020 0 0 {name=mpk1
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
C {devices/lab_pin.sym} 1900 1050 0 1 {name=l160 sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 1860 1020 0 0 {name=l161 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 1900 990 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 1020 0 1 {name=l163 sig_type=std_logic lab=VDD}
T {holds the source high when off, minimum} 1940 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 1180 0 0 {name=mnv1p
L=0.5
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
C {devices/lab_pin.sym} 80 1150 0 1 {name=l164 sig_type=std_logic lab=vo1p}
C {devices/lab_pin.sym} 40 1180 0 0 {name=l165 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 80 1210 0 1 {name=l166 sig_type=std_logic lab=vs1p}
C {devices/lab_pin.sym} 80 1180 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {on when fine1 is set; cancels the overlap, fringe and NAND load of mnv1} 120 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1180 0 0 {name=mns1p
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
C {devices/lab_pin.sym} 340 1150 0 1 {name=l168 sig_type=std_logic lab=vs1p}
C {devices/lab_pin.sym} 300 1180 0 0 {name=l169 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 340 1210 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1180 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {source switch, minimum} 380 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 1180 0 0 {name=mpv1p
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
C {devices/lab_pin.sym} 600 1210 0 1 {name=l172 sig_type=std_logic lab=vo1p}
C {devices/lab_pin.sym} 560 1180 0 0 {name=l173 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 600 1150 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 1180 0 1 {name=l175 sig_type=std_logic lab=VDD}
T {NAND pull-up, minimum as it loads tune} 640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1180 0 0 {name=mps1p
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
C {devices/lab_pin.sym} 860 1210 0 1 {name=l176 sig_type=std_logic lab=vo1p}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l177 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 860 1150 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1180 0 1 {name=l179 sig_type=std_logic lab=VDD}
T {holds the output high when off, minimum} 900 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1180 0 0 {name=mpk1p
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
C {devices/lab_pin.sym} 1120 1210 0 1 {name=l180 sig_type=std_logic lab=vs1p}
C {devices/lab_pin.sym} 1080 1180 0 0 {name=l181 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 1120 1150 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 1180 0 1 {name=l183 sig_type=std_logic lab=VDD}
T {holds the source high when off, minimum} 1160 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1180 0 0 {name=mnc0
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
C {devices/lab_pin.sym} 1380 1150 0 1 {name=l184 sig_type=std_logic lab=load0}
C {devices/lab_pin.sym} 1340 1180 0 0 {name=l185 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 1380 1210 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1180 0 1 {name=l187 sig_type=std_logic lab=VSS}
T {minimum} 1420 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 1180 0 0 {name=mpc0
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
C {devices/lab_pin.sym} 1640 1210 0 1 {name=l188 sig_type=std_logic lab=load0}
C {devices/lab_pin.sym} 1600 1180 0 0 {name=l189 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 1640 1150 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 1180 0 1 {name=l191 sig_type=std_logic lab=VDD}
T {minimum} 1680 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 1340 0 0 {name=mnv0
L=0.5
W=0.5
nf=1
mult=1
ad=0.145 pd=1.58
as=0.145 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1310 0 1 {name=l192 sig_type=std_logic lab=vo0}
C {devices/lab_pin.sym} 40 1340 0 0 {name=l193 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 80 1370 0 1 {name=l194 sig_type=std_logic lab=vs0}
C {devices/lab_pin.sym} 80 1340 0 1 {name=l195 sig_type=std_logic lab=VSS}
T {1 code wider than mnv0p, width set from the measured step 0 to 1} 120 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1340 0 0 {name=mns0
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
C {devices/lab_pin.sym} 340 1310 0 1 {name=l196 sig_type=std_logic lab=vs0}
C {devices/lab_pin.sym} 300 1340 0 0 {name=l197 sig_type=std_logic lab=load0}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1340 0 1 {name=l199 sig_type=std_logic lab=VSS}
T {source switch, minimum} 380 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 1340 0 0 {name=mpv0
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
C {devices/lab_pin.sym} 600 1370 0 1 {name=l200 sig_type=std_logic lab=vo0}
C {devices/lab_pin.sym} 560 1340 0 0 {name=l201 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 600 1310 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 1340 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {NAND pull-up, minimum as it loads tune} 640 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1340 0 0 {name=mps0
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
C {devices/lab_pin.sym} 860 1370 0 1 {name=l204 sig_type=std_logic lab=vo0}
C {devices/lab_pin.sym} 820 1340 0 0 {name=l205 sig_type=std_logic lab=load0}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1340 0 1 {name=l207 sig_type=std_logic lab=VDD}
T {holds the output high when off, minimum} 900 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1340 0 0 {name=mpk0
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
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l208 sig_type=std_logic lab=vs0}
C {devices/lab_pin.sym} 1080 1340 0 0 {name=l209 sig_type=std_logic lab=load0}
C {devices/lab_pin.sym} 1120 1310 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 1340 0 1 {name=l211 sig_type=std_logic lab=VDD}
T {holds the source high when off, minimum} 1160 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1340 0 0 {name=mnv0p
L=0.5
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
C {devices/lab_pin.sym} 1380 1310 0 1 {name=l212 sig_type=std_logic lab=vo0p}
C {devices/lab_pin.sym} 1340 1340 0 0 {name=l213 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 1380 1370 0 1 {name=l214 sig_type=std_logic lab=vs0p}
C {devices/lab_pin.sym} 1380 1340 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {on when fine0 is set; cancels all of mnv0 but 1 code} 1420 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 1340 0 0 {name=mns0p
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
C {devices/lab_pin.sym} 1640 1310 0 1 {name=l216 sig_type=std_logic lab=vs0p}
C {devices/lab_pin.sym} 1600 1340 0 0 {name=l217 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 1640 1370 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 1340 0 1 {name=l219 sig_type=std_logic lab=VSS}
T {source switch, minimum} 1680 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1340 0 0 {name=mpv0p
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
C {devices/lab_pin.sym} 1900 1370 0 1 {name=l220 sig_type=std_logic lab=vo0p}
C {devices/lab_pin.sym} 1860 1340 0 0 {name=l221 sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 1900 1310 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 1340 0 1 {name=l223 sig_type=std_logic lab=VDD}
T {NAND pull-up, minimum as it loads tune} 1940 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1500 0 0 {name=mps0p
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
C {devices/lab_pin.sym} 80 1530 0 1 {name=l224 sig_type=std_logic lab=vo0p}
C {devices/lab_pin.sym} 40 1500 0 0 {name=l225 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 80 1470 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1500 0 1 {name=l227 sig_type=std_logic lab=VDD}
T {holds the output high when off, minimum} 120 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1500 0 0 {name=mpk0p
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
C {devices/lab_pin.sym} 340 1530 0 1 {name=l228 sig_type=std_logic lab=vs0p}
C {devices/lab_pin.sym} 300 1500 0 0 {name=l229 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 340 1470 0 1 {name=l230 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 1500 0 1 {name=l231 sig_type=std_logic lab=VDD}
T {holds the source high when off, minimum} 380 1460 0 0 0.2 0.2 {}
T {-------------------------------------------------------------- wire loads} 0 1600 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 60 1720 0 0 {name=Cw0 gnd=VSS value=1.5f m=1}
C {devices/lab_pin.sym} 60 1710 0 0 {name=l232 sig_type=std_logic lab=in}
T {input stub} 90 1720 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 1720 0 0 {name=Cw1 gnd=VSS value=6.5f m=1}
C {devices/lab_pin.sym} 320 1710 0 0 {name=l233 sig_type=std_logic lab=tune}
T {about 75 um along 22 varactor NANDs} 350 1720 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 1720 0 0 {name=Cw2 gnd=VSS value=1.5f m=1}
C {devices/lab_pin.sym} 580 1710 0 0 {name=l234 sig_type=std_logic lab=out}
T {output stub} 610 1720 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 840 1720 0 0 {name=Cw_seg[14:0] gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 840 1710 0 0 {name=l235 sig_type=std_logic lab=seg14,seg13,seg12,seg11,seg10,seg9,seg8,seg7,seg6,seg5,seg4,seg3,seg2,seg1,seg0}
T {segment route from the code register} 870 1720 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1100 1720 0 0 {name=Cw_load_seg[14:0] gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1100 1710 0 0 {name=l236 sig_type=std_logic lab=load_seg[14:0]}
C {devices/parax_cap.sym} 1360 1720 0 0 {name=Cw_vo_seg[14:0] gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1360 1710 0 0 {name=l237 sig_type=std_logic lab=vo_seg[14:0]}
C {devices/parax_cap.sym} 1620 1720 0 0 {name=Cw_vs_seg[14:0] gnd=VSS value=0.1f m=1}
C {devices/lab_pin.sym} 1620 1710 0 0 {name=l238 sig_type=std_logic lab=vs_seg[14:0]}
C {devices/parax_cap.sym} 60 1880 0 0 {name=Cw3 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 60 1870 0 0 {name=l239 sig_type=std_logic lab=fine4}
T {bit route from the code register} 90 1880 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 1880 0 0 {name=Cw4 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 320 1870 0 0 {name=l240 sig_type=std_logic lab=fine3}
T {bit route from the code register} 350 1880 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 1880 0 0 {name=Cw5 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 580 1870 0 0 {name=l241 sig_type=std_logic lab=fine2}
T {bit route from the code register} 610 1880 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 840 1880 0 0 {name=Cw6 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 840 1870 0 0 {name=l242 sig_type=std_logic lab=fine1}
T {bit route from the code register} 870 1880 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1100 1880 0 0 {name=Cw7 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1100 1870 0 0 {name=l243 sig_type=std_logic lab=fine0}
T {bit route from the code register} 1130 1880 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1360 1880 0 0 {name=Cw8 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1360 1870 0 0 {name=l244 sig_type=std_logic lab=load4}
C {devices/parax_cap.sym} 1620 1880 0 0 {name=Cw9 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1620 1870 0 0 {name=l245 sig_type=std_logic lab=load3}
C {devices/parax_cap.sym} 1880 1880 0 0 {name=Cw10 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1880 1870 0 0 {name=l246 sig_type=std_logic lab=load2}
C {devices/parax_cap.sym} 60 2040 0 0 {name=Cw11 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 60 2030 0 0 {name=l247 sig_type=std_logic lab=load1}
C {devices/parax_cap.sym} 320 2040 0 0 {name=Cw12 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l248 sig_type=std_logic lab=load0}
C {devices/parax_cap.sym} 580 2040 0 0 {name=Cw13 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 580 2030 0 0 {name=l249 sig_type=std_logic lab=vo4}
C {devices/parax_cap.sym} 840 2040 0 0 {name=Cw14 gnd=VSS value=0.1f m=1}
C {devices/lab_pin.sym} 840 2030 0 0 {name=l250 sig_type=std_logic lab=vs4}
C {devices/parax_cap.sym} 1100 2040 0 0 {name=Cw15 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1100 2030 0 0 {name=l251 sig_type=std_logic lab=vo3}
C {devices/parax_cap.sym} 1360 2040 0 0 {name=Cw16 gnd=VSS value=0.1f m=1}
C {devices/lab_pin.sym} 1360 2030 0 0 {name=l252 sig_type=std_logic lab=vs3}
C {devices/parax_cap.sym} 1620 2040 0 0 {name=Cw17 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l253 sig_type=std_logic lab=vo2}
C {devices/parax_cap.sym} 1880 2040 0 0 {name=Cw18 gnd=VSS value=0.1f m=1}
C {devices/lab_pin.sym} 1880 2030 0 0 {name=l254 sig_type=std_logic lab=vs2}
C {devices/parax_cap.sym} 60 2200 0 0 {name=Cw19 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 60 2190 0 0 {name=l255 sig_type=std_logic lab=vo1}
C {devices/parax_cap.sym} 320 2200 0 0 {name=Cw20 gnd=VSS value=0.1f m=1}
C {devices/lab_pin.sym} 320 2190 0 0 {name=l256 sig_type=std_logic lab=vs1}
C {devices/parax_cap.sym} 580 2200 0 0 {name=Cw21 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 580 2190 0 0 {name=l257 sig_type=std_logic lab=vo1p}
C {devices/parax_cap.sym} 840 2200 0 0 {name=Cw22 gnd=VSS value=0.1f m=1}
C {devices/lab_pin.sym} 840 2190 0 0 {name=l258 sig_type=std_logic lab=vs1p}
C {devices/parax_cap.sym} 1100 2200 0 0 {name=Cw23 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1100 2190 0 0 {name=l259 sig_type=std_logic lab=vo0}
C {devices/parax_cap.sym} 1360 2200 0 0 {name=Cw24 gnd=VSS value=0.1f m=1}
C {devices/lab_pin.sym} 1360 2190 0 0 {name=l260 sig_type=std_logic lab=vs0}
C {devices/parax_cap.sym} 1620 2200 0 0 {name=Cw25 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1620 2190 0 0 {name=l261 sig_type=std_logic lab=vo0p}
C {devices/parax_cap.sym} 1880 2200 0 0 {name=Cw26 gnd=VSS value=0.1f m=1}
C {devices/lab_pin.sym} 1880 2190 0 0 {name=l262 sig_type=std_logic lab=vs0p}
