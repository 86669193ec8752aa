* --------------------------------------------------------------------------
* tdc.spice: behavioural flash TDC stand-in, bench only
* --------------------------------------------------------------------------

* Slice i samples fb delayed by i + 1 steps at REF delayed by 16.5 steps
* and the offset, so fb late by the offset reads 16 ones. step and offset
* are fitted to the transistor TDC at the corner. The delays are event
* delays, exact. A slice whose data and strobe coincide reads low.
.subckt tdc_standin fb ref
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ VDD VSS step=30p offset=0 front={max(1p, 1p - 16.5 * step - offset)}
ain [fb ref] [fb_in ref_in] tdc_in
afront fb_in line0 tdc_front
astrobe ref_in strobe tdc_strobe
aline0 line0 line1 tdc_step
aline1 line1 line2 tdc_step
aline2 line2 line3 tdc_step
aline3 line3 line4 tdc_step
aline4 line4 line5 tdc_step
aline5 line5 line6 tdc_step
aline6 line6 line7 tdc_step
aline7 line7 line8 tdc_step
aline8 line8 line9 tdc_step
aline9 line9 line10 tdc_step
aline10 line10 line11 tdc_step
aline11 line11 line12 tdc_step
aline12 line12 line13 tdc_step
aline13 line13 line14 tdc_step
aline14 line14 line15 tdc_step
aline15 line15 line16 tdc_step
aline16 line16 line17 tdc_step
aline17 line17 line18 tdc_step
aline18 line18 line19 tdc_step
aline19 line19 line20 tdc_step
aline20 line20 line21 tdc_step
aline21 line21 line22 tdc_step
aline22 line22 line23 tdc_step
aline23 line23 line24 tdc_step
aline24 line24 line25 tdc_step
aline25 line25 line26 tdc_step
aline26 line26 line27 tdc_step
aline27 line27 line28 tdc_step
aline28 line28 line29 tdc_step
aline29 line29 line30 tdc_step
aline30 line30 line31 tdc_step
aline31 line31 line32 tdc_step
aflop0 line1 strobe NULL NULL dq0 NULL tdc_flop
aflop1 line2 strobe NULL NULL dq1 NULL tdc_flop
aflop2 line3 strobe NULL NULL dq2 NULL tdc_flop
aflop3 line4 strobe NULL NULL dq3 NULL tdc_flop
aflop4 line5 strobe NULL NULL dq4 NULL tdc_flop
aflop5 line6 strobe NULL NULL dq5 NULL tdc_flop
aflop6 line7 strobe NULL NULL dq6 NULL tdc_flop
aflop7 line8 strobe NULL NULL dq7 NULL tdc_flop
aflop8 line9 strobe NULL NULL dq8 NULL tdc_flop
aflop9 line10 strobe NULL NULL dq9 NULL tdc_flop
aflop10 line11 strobe NULL NULL dq10 NULL tdc_flop
aflop11 line12 strobe NULL NULL dq11 NULL tdc_flop
aflop12 line13 strobe NULL NULL dq12 NULL tdc_flop
aflop13 line14 strobe NULL NULL dq13 NULL tdc_flop
aflop14 line15 strobe NULL NULL dq14 NULL tdc_flop
aflop15 line16 strobe NULL NULL dq15 NULL tdc_flop
aflop16 line17 strobe NULL NULL dq16 NULL tdc_flop
aflop17 line18 strobe NULL NULL dq17 NULL tdc_flop
aflop18 line19 strobe NULL NULL dq18 NULL tdc_flop
aflop19 line20 strobe NULL NULL dq19 NULL tdc_flop
aflop20 line21 strobe NULL NULL dq20 NULL tdc_flop
aflop21 line22 strobe NULL NULL dq21 NULL tdc_flop
aflop22 line23 strobe NULL NULL dq22 NULL tdc_flop
aflop23 line24 strobe NULL NULL dq23 NULL tdc_flop
aflop24 line25 strobe NULL NULL dq24 NULL tdc_flop
aflop25 line26 strobe NULL NULL dq25 NULL tdc_flop
aflop26 line27 strobe NULL NULL dq26 NULL tdc_flop
aflop27 line28 strobe NULL NULL dq27 NULL tdc_flop
aflop28 line29 strobe NULL NULL dq28 NULL tdc_flop
aflop29 line30 strobe NULL NULL dq29 NULL tdc_flop
aflop30 line31 strobe NULL NULL dq30 NULL tdc_flop
aflop31 line32 strobe NULL NULL dq31 NULL tdc_flop
aout [dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] tdc_out
.model tdc_in     adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
.model tdc_front  d_buffer rise_delay={front} fall_delay={front} input_load=1e-15
.model tdc_strobe d_buffer rise_delay={front + 16.5 * step + offset} fall_delay={front + 16.5 * step + offset}
+ input_load=1e-15
.model tdc_step   d_buffer rise_delay={step} fall_delay={step} input_load=1e-15
.model tdc_flop   d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p
.model tdc_out    dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p
.ends tdc_standin
