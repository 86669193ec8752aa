varactor on/off ratio and bit 4 weight of the fine stage NANDs
* ---------------------------------------------------------------------------
* varactor.sp: on/off ratio of a segment and the weight of bit 4
* ---------------------------------------------------------------------------

* ------------------------------------------------------------------ supplies
Vdd  VDD 0 {vdd}
Vss  VSS 0 0

* ------------------------------------------------------------------ clock
Vsrc src 0 PULSE(0 {vdd} 0.25n 30p 30p 0.97n 2n)
Xck1 src   VSS VSS VDD VDD src_b sky130_fd_sc_hd__inv_2
Xck2 src_b VSS VSS VDD VDD drive sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------ copies of the cell
* Five copies of the fine stage driver (mnd1, mpd1), each loaded by the
* second stage (mnd2, mpd2) and the tune wire. Node seg_on carries one
* segment NAND switched on, seg_off the same NAND switched off, b4_on and
* b4_off the bit 4 NAND, bare none. The sizes below must follow the cell.
.param wn=2.6 wp=5.2 wn2=1.3 wp2=2.6 wu=0.9 w4=0.88 wm=0.42

.subckt fine_driver a y VDD VSS
XMn y a VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
XMp y a VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
XMn2 z y VSS VSS sky130_fd_pr__nfet_01v8 W={wn2} L=0.15 nf=1 ad={wn2*0.29} as={wn2*0.29}
+ pd={2*(wn2+0.29)} ps={2*(wn2+0.29)} nrd={0.29/wn2} nrs={0.29/wn2}
XMp2 z y VDD VDD sky130_fd_pr__pfet_01v8 W={wp2} L=0.15 nf=1 ad={wp2*0.29} as={wp2*0.29}
+ pd={2*(wp2+0.29)} ps={2*(wp2+0.29)} nrd={0.29/wp2} nrs={0.29/wp2}
Cy y VSS 6.5f
Cz z VSS 1.5f
.ends

* A varactor NAND of one unit (bit 4) and of two units with their own
* switches (a segment). Units are repeated, not multiplied.
.subckt fine_varactor tune ctl VDD VSS wv=0.85
XMv vo tune vs VSS sky130_fd_pr__nfet_01v8_lvt W={wv} L=1 nf=1 ad={wv*0.29} as={wv*0.29}
+ pd={2*(wv+0.29)} ps={2*(wv+0.29)} nrd={0.29/wv} nrs={0.29/wv}
XMs vs ctl VSS VSS sky130_fd_pr__nfet_01v8 W={wm} L=0.15 nf=1 ad={wm*0.29} as={wm*0.29}
+ pd={2*(wm+0.29)} ps={2*(wm+0.29)} nrd={0.29/wm} nrs={0.29/wm}
XMpv vo tune VDD VDD sky130_fd_pr__pfet_01v8 W={wm} L=0.15 nf=1 ad={wm*0.29} as={wm*0.29}
+ pd={2*(wm+0.29)} ps={2*(wm+0.29)} nrd={0.29/wm} nrs={0.29/wm}
XMps vo ctl VDD VDD sky130_fd_pr__pfet_01v8 W={wm} L=0.15 nf=1 ad={wm*0.29} as={wm*0.29}
+ pd={2*(wm+0.29)} ps={2*(wm+0.29)} nrd={0.29/wm} nrs={0.29/wm}
XMpk vs ctl VDD VDD sky130_fd_pr__pfet_01v8 W={wm} L=0.15 nf=1 ad={wm*0.29} as={wm*0.29}
+ pd={2*(wm+0.29)} ps={2*(wm+0.29)} nrd={0.29/wm} nrs={0.29/wm}
Cvo vo VSS 0.2f
Cvs vs VSS 0.1f
.ends

.subckt fine_segment tune ctl VDD VSS
XMva vo tune vs VSS sky130_fd_pr__nfet_01v8_lvt W={wu} L=1 nf=1 ad={wu*0.29} as={wu*0.29}
+ pd={2*(wu+0.29)} ps={2*(wu+0.29)} nrd={0.29/wu} nrs={0.29/wu}
XMvb vo tune vs VSS sky130_fd_pr__nfet_01v8_lvt W={wu} L=1 nf=1 ad={wu*0.29} as={wu*0.29}
+ pd={2*(wu+0.29)} ps={2*(wu+0.29)} nrd={0.29/wu} nrs={0.29/wu}
XMsa vs ctl VSS VSS sky130_fd_pr__nfet_01v8 W={wm} L=0.15 nf=1 ad={wm*0.29} as={wm*0.29}
+ pd={2*(wm+0.29)} ps={2*(wm+0.29)} nrd={0.29/wm} nrs={0.29/wm}
XMsb vs ctl VSS VSS sky130_fd_pr__nfet_01v8 W={wm} L=0.15 nf=1 ad={wm*0.29} as={wm*0.29}
+ pd={2*(wm+0.29)} ps={2*(wm+0.29)} nrd={0.29/wm} nrs={0.29/wm}
XMpv vo tune VDD VDD sky130_fd_pr__pfet_01v8 W={wm} L=0.15 nf=1 ad={wm*0.29} as={wm*0.29}
+ pd={2*(wm+0.29)} ps={2*(wm+0.29)} nrd={0.29/wm} nrs={0.29/wm}
XMps vo ctl VDD VDD sky130_fd_pr__pfet_01v8 W={wm} L=0.15 nf=1 ad={wm*0.29} as={wm*0.29}
+ pd={2*(wm+0.29)} ps={2*(wm+0.29)} nrd={0.29/wm} nrs={0.29/wm}
XMpk vs ctl VDD VDD sky130_fd_pr__pfet_01v8 W={wm} L=0.15 nf=1 ad={wm*0.29} as={wm*0.29}
+ pd={2*(wm+0.29)} ps={2*(wm+0.29)} nrd={0.29/wm} nrs={0.29/wm}
Cvo vo VSS 0.2f
Cvs vs VSS 0.1f
.ends

Xdseg_on  drive seg_on  VDD VSS fine_driver
Xdseg_off drive seg_off VDD VSS fine_driver
Xdb4_on   drive b4_on   VDD VSS fine_driver
Xdb4_off  drive b4_off  VDD VSS fine_driver
Xdbare    drive bare    VDD VSS fine_driver
Xvseg_on  seg_on  VDD VDD VSS fine_segment
Xvseg_off seg_off VSS VDD VSS fine_segment
Xvb4_on   b4_on   VDD VDD VSS fine_varactor wv={w4}
Xvb4_off  b4_off  VSS VDD VSS fine_varactor wv={w4}

.option method=trap reltol=1e-4
.tran 1p 6n

.control
set num_threads=1
run
let half = v(VDD)[0] / 2
foreach node seg_on seg_off b4_on b4_off bare
  meas tran {$node}_rise trig v(drive) val=$&half fall=2 targ v({$node}) val=$&half rise=2
  meas tran {$node}_fall trig v(drive) val=$&half rise=2 targ v({$node}) val=$&half fall=2
end
let bare_sum   = bare_rise + bare_fall
let seg_on_ps  = (seg_on_rise + seg_on_fall - bare_sum) / 2 * 1e12
let seg_off_ps = (seg_off_rise + seg_off_fall - bare_sum) / 2 * 1e12
let b4_on_ps   = (b4_on_rise + b4_on_fall - bare_sum) / 2 * 1e12
let b4_off_ps  = (b4_off_rise + b4_off_fall - bare_sum) / 2 * 1e12
let ratio      = seg_on_ps / seg_off_ps
let unit       = (seg_on_ps - seg_off_ps) / 32
let bit4_codes = (b4_on_ps - b4_off_ps) / unit
echo "varactor_ratio = $&ratio"
echo "unit_step_ps = $&unit"
echo "segment_on_ps = $&seg_on_ps"
echo "segment_off_ps = $&seg_off_ps"
echo "bit4_codes = $&bit4_codes"
.endc
.end
