* ---------------------------------------------------------------------------
* dco.spice: ring DCO with coarse line, fine stage and code flops
* ---------------------------------------------------------------------------

.subckt dco en load pass29 pass28 pass27 pass26 pass25 pass24 pass23 pass22 pass21 pass20 pass19 pass18 pass17 pass16 pass15 pass14 pass13 pass12 pass11 pass10 pass9 pass8 pass7 pass6 pass5 pass4 pass3 pass2 pass1 pass0
+ seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ fine4 fine3 fine2 fine1 fine0 out tap VDD VSS

* ------------------------------------------------------------------ ring closure
Xenable en ring_in ring_out VDD VSS dco_enable
Xfine   ring_out line_in
+ code_seg14 code_seg13 code_seg12 code_seg11 code_seg10 code_seg9 code_seg8 code_seg7
+ code_seg6 code_seg5 code_seg4 code_seg3 code_seg2 code_seg1 code_seg0
+ code_fine4 code_fine3 code_fine2 code_fine1 code_fine0 VDD VSS dco_fine_stage

* ------------------------------------------------------------------ coarse line
* Even and odd cells park their forward outputs at opposite levels. Cell 30
* always turns the edge, and its return input is unused.

Xcell0  line_in fwd1   ret1  ring_in code_pass0  VDD VSS dco_coarse_cell
Xcell1  fwd1    fwd2   ret2  ret1    code_pass1  VDD VSS dco_coarse_cell_odd
Xcell2  fwd2    fwd3   ret3  ret2    code_pass2  VDD VSS dco_coarse_cell
Xcell3  fwd3    fwd4   ret4  ret3    code_pass3  VDD VSS dco_coarse_cell_odd
Xcell4  fwd4    fwd5   ret5  ret4    code_pass4  VDD VSS dco_coarse_cell
Xcell5  fwd5    fwd6   ret6  ret5    code_pass5  VDD VSS dco_coarse_cell_odd
Xcell6  fwd6    fwd7   ret7  ret6    code_pass6  VDD VSS dco_coarse_cell
Xcell7  fwd7    fwd8   ret8  ret7    code_pass7  VDD VSS dco_coarse_cell_odd
Xcell8  fwd8    fwd9   ret9  ret8    code_pass8  VDD VSS dco_coarse_cell
Xcell9  fwd9    fwd10  ret10 ret9    code_pass9  VDD VSS dco_coarse_cell_odd
Xcell10 fwd10   fwd11  ret11 ret10   code_pass10 VDD VSS dco_coarse_cell
Xcell11 fwd11   fwd12  ret12 ret11   code_pass11 VDD VSS dco_coarse_cell_odd
Xcell12 fwd12   fwd13  ret13 ret12   code_pass12 VDD VSS dco_coarse_cell
Xcell13 fwd13   fwd14  ret14 ret13   code_pass13 VDD VSS dco_coarse_cell_odd
Xcell14 fwd14   fwd15  ret15 ret14   code_pass14 VDD VSS dco_coarse_cell
Xcell15 fwd15   fwd16  ret16 ret15   code_pass15 VDD VSS dco_coarse_cell_odd
Xcell16 fwd16   fwd17  ret17 ret16   code_pass16 VDD VSS dco_coarse_cell
Xcell17 fwd17   fwd18  ret18 ret17   code_pass17 VDD VSS dco_coarse_cell_odd
Xcell18 fwd18   fwd19  ret19 ret18   code_pass18 VDD VSS dco_coarse_cell
Xcell19 fwd19   fwd20  ret20 ret19   code_pass19 VDD VSS dco_coarse_cell_odd
Xcell20 fwd20   fwd21  ret21 ret20   code_pass20 VDD VSS dco_coarse_cell
Xcell21 fwd21   fwd22  ret22 ret21   code_pass21 VDD VSS dco_coarse_cell_odd
Xcell22 fwd22   fwd23  ret23 ret22   code_pass22 VDD VSS dco_coarse_cell
Xcell23 fwd23   fwd24  ret24 ret23   code_pass23 VDD VSS dco_coarse_cell_odd
Xcell24 fwd24   fwd25  ret25 ret24   code_pass24 VDD VSS dco_coarse_cell
Xcell25 fwd25   fwd26  ret26 ret25   code_pass25 VDD VSS dco_coarse_cell_odd
Xcell26 fwd26   fwd27  ret27 ret26   code_pass26 VDD VSS dco_coarse_cell
Xcell27 fwd27   fwd28  ret28 ret27   code_pass27 VDD VSS dco_coarse_cell_odd
Xcell28 fwd28   fwd29  ret29 ret28   code_pass28 VDD VSS dco_coarse_cell
Xcell29 fwd29   fwd30  ret30 ret29   code_pass29 VDD VSS dco_coarse_cell_odd
Xcell30 fwd30   fwd31  VSS   ret30   VSS         VDD VSS dco_coarse_cell

* ------------------------------------------------------------------ load sync
* load is sampled on the fall of ring_in, on the fine flops' clock. take is
* high for the one cycle after a load edge, and while en is low, and lets
* every code flop take the bus once, so the whole word is taken in one cycle
* from a settled bus.
* Two stages resolve a load edge that lands on the sampling edge before the
* edge is detected, because a take that rises late still reaches the gated
* clocks but misses the fine flops, which take their bits first.
Xsync1 load  sync1 ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_code_flop
Xsync2 sync1 sync2 ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_code_flop
Xsync3 sync2 sync3 ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_code_flop
Xsync4 sync3 sync4 ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_code_flop
Xpulse sync3 sync4 en take take_b VDD VSS dco_load_pulse

* ------------------------------------------------------------------ code clocks
* Each group is taken where its selects settle inside their own window, all
* for the traversal that follows the next rise of ring_in:
*   fine bits    fall of ring_in
*   cells 0, 1   fall of ring_in after two tap buffers
*   cells 2 to 6 fall of line_in
*   cells 7 to 29 rise of ring_in
* The fine clock runs every cycle and take gates the data instead, because
* in the top bands take rises after ring_in, too late to open a gated clock.
Xcopy1 ring_in copy1 VDD VSS dco_tap
Xcopy2 copy1   copy2 VDD VSS dco_tap
Xclock_fine en ring_in ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_code_clock
Xclock_near en copy2   take ckm_near ckm_b_near cks_near cks_b_near VDD VSS dco_gated_clock
Xclock_line en line_in take ckm_line ckm_b_line cks_line cks_b_line VDD VSS dco_gated_clock
Xclock_far  en ring_in take ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_gated_clock_rise

* ------------------------------------------------------------------ code flops
* Cells 2 to 29 take their selects from the stronger select flop, so that a
* select has finished its edge when the traversal reaches the cell. Cells 0
* and 1 keep the code flop: a faster select in cell 0 shortened the first
* traversal of the carry into band 30 by about 1.5 ps at tt.
Xflop_pass0  pass0  code_pass0  ckm_near ckm_b_near cks_near cks_b_near VDD VSS dco_code_flop
Xflop_pass1  pass1  code_pass1  ckm_near ckm_b_near cks_near cks_b_near VDD VSS dco_code_flop
Xflop_pass2  pass2  code_pass2  ckm_line ckm_b_line cks_line cks_b_line VDD VSS dco_select_flop
Xflop_pass3  pass3  code_pass3  ckm_line ckm_b_line cks_line cks_b_line VDD VSS dco_select_flop
Xflop_pass4  pass4  code_pass4  ckm_line ckm_b_line cks_line cks_b_line VDD VSS dco_select_flop
Xflop_pass5  pass5  code_pass5  ckm_line ckm_b_line cks_line cks_b_line VDD VSS dco_select_flop
Xflop_pass6  pass6  code_pass6  ckm_line ckm_b_line cks_line cks_b_line VDD VSS dco_select_flop
Xflop_pass7  pass7  code_pass7  ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass8  pass8  code_pass8  ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass9  pass9  code_pass9  ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass10 pass10 code_pass10 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass11 pass11 code_pass11 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass12 pass12 code_pass12 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass13 pass13 code_pass13 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass14 pass14 code_pass14 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass15 pass15 code_pass15 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass16 pass16 code_pass16 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass17 pass17 code_pass17 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass18 pass18 code_pass18 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass19 pass19 code_pass19 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass20 pass20 code_pass20 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass21 pass21 code_pass21 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass22 pass22 code_pass22 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass23 pass23 code_pass23 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass24 pass24 code_pass24 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass25 pass25 code_pass25 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass26 pass26 code_pass26 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass27 pass27 code_pass27 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass28 pass28 code_pass28 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_pass29 pass29 code_pass29 ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_select_flop
Xflop_seg0  seg0  code_seg0  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg1  seg1  code_seg1  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg2  seg2  code_seg2  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg3  seg3  code_seg3  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg4  seg4  code_seg4  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg5  seg5  code_seg5  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg6  seg6  code_seg6  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg7  seg7  code_seg7  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg8  seg8  code_seg8  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg9  seg9  code_seg9  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg10 seg10 code_seg10 take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg11 seg11 code_seg11 take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg12 seg12 code_seg12 take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg13 seg13 code_seg13 take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_seg14 seg14 code_seg14 take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_fine0  fine0  code_fine0  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_fine1  fine1  code_fine1  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_fine2  fine2  code_fine2  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_fine3  fine3  code_fine3  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop
Xflop_fine4  fine4  code_fine4  take take_b ckm_fine ckm_b_fine cks_fine cks_b_fine VDD VSS dco_hold_flop

* ------------------------------------------------------------------ taps
Xout ring_out out VDD VSS dco_out_tap
Xtap ring_out tap VDD VSS dco_out_tap

.ends dco
