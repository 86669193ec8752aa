TDC transfer sweep and full-scale reads
* ---------------------------------------------------------------------------
* tdc.sp: TDC step, linearity, offset and full-scale testbench
* ---------------------------------------------------------------------------

.include $ROOT/spice/tdc.spice

* ---------------------------------------------------------------- timing
.param edge    = 100p
.param first   = 3n
.param spacing = 16n
.param start   = {first + 4*spacing}

.csparam start  = {start}
.csparam edge   = {edge}
.csparam supply = {vdd}

* ---------------------------------------------------------------- supply
vdd VDD 0 {vdd}

* ---------------------------------------------------------------- sources
* fb rises 1, 2, 5 and 10 ns before ref and stays high past the strobe,
* then the sweep follows. The drivers invert, so each sum idles high.
vfbfull   fbsrc   fbsweep pwl(0 {vdd}
+ {first - 1n}              {vdd} {first - 1n + edge}              0
+ {first + 4n}              0     {first + 4n + edge}              {vdd}
+ {first + spacing - 2n}    {vdd} {first + spacing - 2n + edge}    0
+ {first + spacing + 4n}    0     {first + spacing + 4n + edge}    {vdd}
+ {first + 2*spacing - 5n}  {vdd} {first + 2*spacing - 5n + edge}  0
+ {first + 2*spacing + 4n}  0     {first + 2*spacing + 4n + edge}  {vdd}
+ {first + 3*spacing - 10n} {vdd} {first + 3*spacing - 10n + edge} 0
+ {first + 3*spacing + 4n}  0     {first + 3*spacing + 4n + edge}  {vdd})
vreffull  refsrc  refsweep pulse({vdd} 0 {first} {edge} {edge} 3n {spacing} 4)

* The control section sets the lead range, step and cycle of the sweep.
vfbsweep  fbsweep  0 pulse(0 0 {start} {edge} {edge} 1n 2n 1)
vrefsweep refsweep 0 pulse(0 0 {start} {edge} {edge} 1n 2n 1)

* ---------------------------------------------------------------- drivers
xdrvfb   fbsrc  0 0 VDD VDD fb  sky130_fd_sc_hd__inv_2
xdrvref  refsrc 0 0 VDD VDD ref sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------- TDC
xtdc fb ref
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ VDD 0 tdc

* ---------------------------------------------------------------- logic inputs
xload0  q0  0 0 VDD VDD load0  sky130_fd_sc_hd__inv_1
xload1  q1  0 0 VDD VDD load1  sky130_fd_sc_hd__inv_1
xload2  q2  0 0 VDD VDD load2  sky130_fd_sc_hd__inv_1
xload3  q3  0 0 VDD VDD load3  sky130_fd_sc_hd__inv_1
xload4  q4  0 0 VDD VDD load4  sky130_fd_sc_hd__inv_1
xload5  q5  0 0 VDD VDD load5  sky130_fd_sc_hd__inv_1
xload6  q6  0 0 VDD VDD load6  sky130_fd_sc_hd__inv_1
xload7  q7  0 0 VDD VDD load7  sky130_fd_sc_hd__inv_1
xload8  q8  0 0 VDD VDD load8  sky130_fd_sc_hd__inv_1
xload9  q9  0 0 VDD VDD load9  sky130_fd_sc_hd__inv_1
xload10 q10 0 0 VDD VDD load10 sky130_fd_sc_hd__inv_1
xload11 q11 0 0 VDD VDD load11 sky130_fd_sc_hd__inv_1
xload12 q12 0 0 VDD VDD load12 sky130_fd_sc_hd__inv_1
xload13 q13 0 0 VDD VDD load13 sky130_fd_sc_hd__inv_1
xload14 q14 0 0 VDD VDD load14 sky130_fd_sc_hd__inv_1
xload15 q15 0 0 VDD VDD load15 sky130_fd_sc_hd__inv_1
xload16 q16 0 0 VDD VDD load16 sky130_fd_sc_hd__inv_1
xload17 q17 0 0 VDD VDD load17 sky130_fd_sc_hd__inv_1
xload18 q18 0 0 VDD VDD load18 sky130_fd_sc_hd__inv_1
xload19 q19 0 0 VDD VDD load19 sky130_fd_sc_hd__inv_1
xload20 q20 0 0 VDD VDD load20 sky130_fd_sc_hd__inv_1
xload21 q21 0 0 VDD VDD load21 sky130_fd_sc_hd__inv_1
xload22 q22 0 0 VDD VDD load22 sky130_fd_sc_hd__inv_1
xload23 q23 0 0 VDD VDD load23 sky130_fd_sc_hd__inv_1
xload24 q24 0 0 VDD VDD load24 sky130_fd_sc_hd__inv_1
xload25 q25 0 0 VDD VDD load25 sky130_fd_sc_hd__inv_1
xload26 q26 0 0 VDD VDD load26 sky130_fd_sc_hd__inv_1
xload27 q27 0 0 VDD VDD load27 sky130_fd_sc_hd__inv_1
xload28 q28 0 0 VDD VDD load28 sky130_fd_sc_hd__inv_1
xload29 q29 0 0 VDD VDD load29 sky130_fd_sc_hd__inv_1
xload30 q30 0 0 VDD VDD load30 sky130_fd_sc_hd__inv_1
xload31 q31 0 0 VDD VDD load31 sky130_fd_sc_hd__inv_1

* Route from each slice to the logic register
cload0  q0  0 3f
cload1  q1  0 3f
cload2  q2  0 3f
cload3  q3  0 3f
cload4  q4  0 3f
cload5  q5  0 3f
cload6  q6  0 3f
cload7  q7  0 3f
cload8  q8  0 3f
cload9  q9  0 3f
cload10 q10 0 3f
cload11 q11 0 3f
cload12 q12 0 3f
cload13 q13 0 3f
cload14 q14 0 3f
cload15 q15 0 3f
cload16 q16 0 3f
cload17 q17 0 3f
cload18 q18 0 3f
cload19 q19 0 3f
cload20 q20 0 3f
cload21 q21 0 3f
cload22 q22 0 3f
cload23 q23 0 3f
cload24 q24 0 3f
cload25 q25 0 3f
cload26 q26 0 3f
cload27 q27 0 3f
cload28 q28 0 3f
cload29 q29 0 3f
cload30 q30 0 3f
cload31 q31 0 3f

* ---------------------------------------------------------------- run
.save v(fb) v(ref) v(xtdc.strobe)
+ v(xtdc.rise1) v(xtdc.fall1) v(xtdc.rise31) v(xtdc.fall31)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
* KLU runs a sweep cycle in about 2.2 s at tt. reltol=1e-4 doubles that and
* moves no threshold near code 16 by more than 4.5 ps. trtol=10 saves 7 %
* and moves them by up to 6 ps.
.option method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------- line estimate
* The first full-scale read times the line and the strobe path. Slice 0
* decides about 2 LSB later than the crossing of its rails reaches the
* strobe, and the thresholds spread a little wider than the line, so the
* sweep runs 2.5 LSB past both estimated ends.
tran 10p 6n 0 250p
let half = 0.5*supply
meas tran fbrise   when v(fb)=$&half rise=1
meas tran refrise  when v(ref)=$&half rise=1
meas tran strobe   when v(xtdc.strobe)=$&half rise=1
meas tran second   when v(xtdc.rise1)=v(xtdc.fall1) rise=1
meas tran last     when v(xtdc.rise31)=v(xtdc.fall31) rise=1
let lsb      = (last - second)/30
let leadlow  = second - lsb - fbrise - (strobe - refrise) - 2*lsb
let leadhigh = leadlow + 32*lsb
let step     = floor(lsb/10*1e13)*1e-13
let lead0    = leadhigh + 2.5*lsb
let samples  = floor((lead0 - leadlow + 2.5*lsb)/step) + 1

* fb stays high until the strobe of its earliest sample has decided. Its
* falling edge must have left the line before the strobe of the next sample,
* whose fb may be late by half the range.
let leadend  = lead0 - (samples - 1)*step
let settle   = strobe - refrise
let fbwidth  = floor((lead0 + settle + 300p)*1e11 + 1)*1e-11
let period   = floor((fbwidth - leadend - settle + 36*lsb + 200p)*1e11 + 1)*1e-11
let refwidth = 0.5*period
let fbstart  = start - lead0
let fbperiod = period + step
let low      = -supply
let stop     = start + samples*period + 1n
print lsb leadlow leadhigh step lead0 samples fbwidth period

* ------------------------------------------------------------- sweep
alter @vfbsweep[pulse]  = [ 0 $&low $&fbstart $&edge $&edge $&fbwidth $&fbperiod $&samples ]
alter @vrefsweep[pulse] = [ 0 $&low $&start $&edge $&edge $&refwidth $&period $&samples ]
tran 50p $&stop 0 250p
wrdata tdc_edges.txt v(fb) v(ref) v(xtdc.strobe)
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
wrdata tdc_q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
.endc
.end
