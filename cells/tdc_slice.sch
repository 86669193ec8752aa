v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC slice of the pseudo-differential line: q = 1 once the edge has reached in_rise} 0 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p0 lab=in_rise}
C {devices/ipin.sym} 120 -120 0 0 {name=p1 lab=in_fall}
C {devices/opin.sym} 240 -120 0 0 {name=p2 lab=out_rise}
C {devices/opin.sym} 360 -120 0 0 {name=p3 lab=out_fall}
C {devices/ipin.sym} 480 -120 0 0 {name=p4 lab=strobe}
C {devices/opin.sym} 600 -120 0 0 {name=p5 lab=q}
C {devices/iopin.sym} 720 -120 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 840 -120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=mnrise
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
C {devices/lab_pin.sym} 80 30 0 1 {name=l200 sig_type=std_logic lab=out_fall}
C {devices/lab_pin.sym} 40 60 0 0 {name=l201 sig_type=std_logic lab=in_rise}
C {devices/lab_pin.sym} 80 90 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 60 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {folded, under 30 ps step at tt where self load dominates} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=mprise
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
C {devices/lab_pin.sym} 340 90 0 1 {name=l204 sig_type=std_logic lab=out_fall}
C {devices/lab_pin.sym} 300 60 0 0 {name=l205 sig_type=std_logic lab=in_rise}
C {devices/lab_pin.sym} 340 30 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 0 1 {name=l207 sig_type=std_logic lab=VDD}
T {rise matched to fall, so both rails move alike} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=mnfall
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
C {devices/lab_pin.sym} 600 30 0 1 {name=l208 sig_type=std_logic lab=out_rise}
C {devices/lab_pin.sym} 560 60 0 0 {name=l209 sig_type=std_logic lab=in_fall}
C {devices/lab_pin.sym} 600 90 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 60 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {copy of the rising rail's inverter} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=mpfall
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
C {devices/lab_pin.sym} 860 90 0 1 {name=l212 sig_type=std_logic lab=out_rise}
C {devices/lab_pin.sym} 820 60 0 0 {name=l213 sig_type=std_logic lab=in_fall}
C {devices/lab_pin.sym} 860 30 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 60 0 1 {name=l215 sig_type=std_logic lab=VDD}
T {copy of the rising rail's inverter} 900 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 220 0 0 {name=mntail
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
C {devices/lab_pin.sym} 600 190 0 1 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 560 220 0 0 {name=l9 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 600 250 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 220 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {fast decision once the strobe rises} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=mnplus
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
C {devices/lab_pin.sym} 860 190 0 1 {name=l12 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 820 220 0 0 {name=l13 sig_type=std_logic lab=in_rise}
C {devices/lab_pin.sym} 860 250 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 860 220 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {input pair on the rising rail, matched to the falling side} 900 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=mnminus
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
C {devices/lab_pin.sym} 1120 190 0 1 {name=l16 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l17 sig_type=std_logic lab=in_fall}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {input pair on the falling rail} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 220 0 0 {name=mnset
L=0.15
W=0.64
nf=1
mult=1
ad=0.1856 pd=1.86
as=0.1856 ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 190 0 1 {name=l20 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l21 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l22 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {regeneration} 1420 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 220 0 0 {name=mnreset
L=0.15
W=0.64
nf=1
mult=1
ad=0.1856 pd=1.86
as=0.1856 ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 190 0 1 {name=l24 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1600 220 0 0 {name=l25 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1640 250 0 1 {name=l26 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1640 220 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {regeneration} 1680 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 220 0 0 {name=mpset
L=0.15
W=0.64
nf=1
mult=1
ad=0.1856 pd=1.86
as=0.1856 ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l28 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l29 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {regeneration} 1940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 380 0 0 {name=mpreset
L=0.15
W=0.64
nf=1
mult=1
ad=0.1856 pd=1.86
as=0.1856 ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 410 0 1 {name=l32 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 40 380 0 0 {name=l33 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 80 350 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 380 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {regeneration} 120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 380 0 0 {name=mnshort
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
C {devices/lab_pin.sym} 340 350 0 1 {name=l36 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 300 380 0 0 {name=l37 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 340 410 0 1 {name=l38 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 340 380 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {keeps both sides on a path to the tail, so the decision completes after the line moves on} 380 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 380 0 0 {name=mpchs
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
C {devices/lab_pin.sym} 600 410 0 1 {name=l40 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 560 380 0 0 {name=l41 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 600 350 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 380 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {precharge, minimum} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 380 0 0 {name=mpchr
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
C {devices/lab_pin.sym} 860 410 0 1 {name=l44 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 820 380 0 0 {name=l45 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 860 350 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 380 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {precharge, minimum} 900 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 380 0 0 {name=mpchl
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
C {devices/lab_pin.sym} 1120 410 0 1 {name=l48 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l49 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {precharge clears the last decision} 1160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 380 0 0 {name=mpchg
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
C {devices/lab_pin.sym} 1380 410 0 1 {name=l52 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1340 380 0 0 {name=l53 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1380 350 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 380 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {precharge clears the last decision} 1420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 380 0 0 {name=mpha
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
C {devices/lab_pin.sym} 1640 410 0 1 {name=l56 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 1600 380 0 0 {name=l57 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1640 350 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 380 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {minimum} 1680 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 380 0 0 {name=mphb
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
C {devices/lab_pin.sym} 1900 410 0 1 {name=l60 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 1860 380 0 0 {name=l61 sig_type=std_logic lab=held_n}
C {devices/lab_pin.sym} 1900 350 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 380 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {minimum} 1940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 540 0 0 {name=mnha
L=0.15
W=0.64
nf=1
mult=1
ad=0.1856 pd=1.86
as=0.1856 ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 510 0 1 {name=l64 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 40 540 0 0 {name=l65 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 80 570 0 1 {name=l66 sig_type=std_logic lab=stack_s}
C {devices/lab_pin.sym} 80 540 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {minimum stack} 120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 540 0 0 {name=mnhb
L=0.15
W=0.64
nf=1
mult=1
ad=0.1856 pd=1.86
as=0.1856 ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 510 0 1 {name=l68 sig_type=std_logic lab=stack_s}
C {devices/lab_pin.sym} 300 540 0 0 {name=l69 sig_type=std_logic lab=held_n}
C {devices/lab_pin.sym} 340 570 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 540 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {minimum stack} 380 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 540 0 0 {name=mpka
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
C {devices/lab_pin.sym} 600 570 0 1 {name=l72 sig_type=std_logic lab=held_n}
C {devices/lab_pin.sym} 560 540 0 0 {name=l73 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 600 510 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 540 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {minimum, mirrors the set side} 640 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 540 0 0 {name=mpkb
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
C {devices/lab_pin.sym} 860 570 0 1 {name=l76 sig_type=std_logic lab=held_n}
C {devices/lab_pin.sym} 820 540 0 0 {name=l77 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 860 510 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 540 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {minimum, mirrors the set side} 900 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 540 0 0 {name=mnka
L=0.15
W=0.64
nf=1
mult=1
ad=0.1856 pd=1.86
as=0.1856 ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l80 sig_type=std_logic lab=held_n}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l81 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l82 sig_type=std_logic lab=stack_r}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {minimum, mirrors the set side} 1160 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 540 0 0 {name=mnkb
L=0.15
W=0.64
nf=1
mult=1
ad=0.1856 pd=1.86
as=0.1856 ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 510 0 1 {name=l84 sig_type=std_logic lab=stack_r}
C {devices/lab_pin.sym} 1340 540 0 0 {name=l85 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 540 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {minimum, mirrors the set side} 1420 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 540 0 0 {name=mnq
L=0.15
W=0.64
nf=1
mult=1
ad=0.1856 pd=1.86
as=0.1856 ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 510 0 1 {name=l88 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1600 540 0 0 {name=l89 sig_type=std_logic lab=held_n}
C {devices/lab_pin.sym} 1640 570 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 540 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {drives one logic input and its route} 1680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 540 0 0 {name=mpq
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 pd=3.58
as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l92 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1860 540 0 0 {name=l93 sig_type=std_logic lab=held_n}
C {devices/lab_pin.sym} 1900 510 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 540 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {rise matched to fall} 1940 500 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 60 760 0 0 {name=Cw0 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 60 750 0 0 {name=l96 sig_type=std_logic lab=in_rise}
T {half of a 6 um hop, shared with the neighbour} 90 760 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 760 0 0 {name=Cw1 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 320 750 0 0 {name=l97 sig_type=std_logic lab=out_rise}
T {half of a 6 um hop, shared with the neighbour} 350 760 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 760 0 0 {name=Cw2 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 580 750 0 0 {name=l98 sig_type=std_logic lab=strobe}
T {share of the strobe spine} 610 760 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 840 760 0 0 {name=Cw3 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 840 750 0 0 {name=l99 sig_type=std_logic lab=q}
T {pin only, the route to the logic is in the bench} 870 760 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1100 760 0 0 {name=Cw4 gnd=VSS value=0.3f m=1}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l100 sig_type=std_logic lab=tail}
C {devices/parax_cap.sym} 1360 760 0 0 {name=Cw5 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1360 750 0 0 {name=l101 sig_type=std_logic lab=left}
C {devices/parax_cap.sym} 1620 760 0 0 {name=Cw6 gnd=VSS value=0.2f m=1}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l102 sig_type=std_logic lab=right}
C {devices/parax_cap.sym} 1880 760 0 0 {name=Cw7 gnd=VSS value=0.4f m=1}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l103 sig_type=std_logic lab=set_n}
C {devices/parax_cap.sym} 60 920 0 0 {name=Cw8 gnd=VSS value=0.4f m=1}
C {devices/lab_pin.sym} 60 910 0 0 {name=l104 sig_type=std_logic lab=reset_n}
C {devices/parax_cap.sym} 320 920 0 0 {name=Cw9 gnd=VSS value=0.3f m=1}
C {devices/lab_pin.sym} 320 910 0 0 {name=l105 sig_type=std_logic lab=held}
C {devices/parax_cap.sym} 580 920 0 0 {name=Cw10 gnd=VSS value=0.3f m=1}
C {devices/lab_pin.sym} 580 910 0 0 {name=l106 sig_type=std_logic lab=held_n}
C {devices/parax_cap.sym} 840 920 0 0 {name=Cw11 gnd=VSS value=0.1f m=1}
C {devices/lab_pin.sym} 840 910 0 0 {name=l107 sig_type=std_logic lab=stack_s}
C {devices/parax_cap.sym} 1100 920 0 0 {name=Cw12 gnd=VSS value=0.1f m=1}
C {devices/lab_pin.sym} 1100 910 0 0 {name=l108 sig_type=std_logic lab=stack_r}
C {devices/parax_cap.sym} 320 1080 0 0 {name=Cw13 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l109 sig_type=std_logic lab=in_fall}
T {half of a 6 um hop, shared with the neighbour} 350 1080 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 580 1080 0 0 {name=Cw14 gnd=VSS value=0.75f m=1}
C {devices/lab_pin.sym} 580 1070 0 0 {name=l110 sig_type=std_logic lab=out_fall}
T {half of a 6 um hop, shared with the neighbour} 610 1080 0 0 0.2 0.2 {}
