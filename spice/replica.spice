* ---------------------------------------------------------------------------
* replica.spice: calibration replica of the DCO and its counting path
* ---------------------------------------------------------------------------

.subckt replica en load
+ pass29 pass28 pass27 pass26 pass25 pass24 pass23 pass22 pass21 pass20 pass19 pass18 pass17 pass16 pass15 pass14 pass13 pass12 pass11 pass10 pass9 pass8 pass7 pass6 pass5 pass4 pass3 pass2 pass1 pass0
+ seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ fine4 fine3 fine2 fine1 fine0
+ rst n4 n3 n2 n1 n0 fb VDD VSS

* ------------------------------------------------------------------ oscillator
Xdco en load
+ pass29 pass28 pass27 pass26 pass25 pass24 pass23 pass22 pass21 pass20 pass19 pass18 pass17 pass16 pass15 pass14 pass13 pass12 pass11 pass10 pass9 pass8 pass7 pass6 pass5 pass4 pass3 pass2 pass1 pass0
+ seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ fine4 fine3 fine2 fine1 fine0
+ out tap VDD VSS dco

* The spine capacitance sits behind clk_buffer and does not reach the ring,
* so an unloaded clk_buffer gives out the same load as in the main DCO.
Xdummy_buffer out dummy_spine VDD VSS clk_buffer

* ------------------------------------------------------------------ counting path
Xdiv    tap n4 n3 n2 n1 n0 rst fb_div VDD VSS div_tspc
Xretime tap fb_div fb VDD VSS retime_flop

* Two line elements load the replica fb, because the arbiter compares the
* two edges as voltages and a slower edge reads as a late one. They do not
* match the tdc_split input that the main fb drives at the top level, so the
* arbiter reads the replica edge about 25 ps late (calibration datasheet,
* section 3).
Xdummy_front fb          dummy_line0 VDD VSS tdc_delay
Xdummy_next  dummy_line0 dummy_line1 VDD VSS tdc_delay

.ends replica
