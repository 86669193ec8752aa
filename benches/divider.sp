divider count at the DCO top code
* ---------------------------------------------------------------------------
* divider.sp: div_tspc and retime_flop counts at the DCO top code
* ---------------------------------------------------------------------------

.include $ROOT/spice/dco.spice

* ------------------------------------------------------------------ supplies
Vdd     VDD     0 {vdd}
Vdd_div VDD_DIV 0 {vdd}
Vss     VSS     0 0

* Schedule times are in cycles of cyc, a little longer than the top-code
* period at each corner. Windows are sized in those cycles, so a DCO that
* turns out slower leaves a window without a whole period, and one that is
* more than 15 % faster gets under 50 time steps a cycle. The post script
* fails the run in both cases.
.param cyc  = {vdd > 1.85 ? 0.61n : (vdd < 1.75 ? 0.98n : 0.76n)}
.param tmax = {cyc / 58}
.param tend = {cyc * 352.0}

* ------------------------------------------------------------------ DCO at the top code
* K = 30 (every pass bit low) and F = 511 (every segment and fine bit high).
Xcode_hi VSS VSS VSS VDD VDD code_hi sky130_fd_sc_hd__inv_2
Xcode_lo VDD VSS VSS VDD VDD code_lo sky130_fd_sc_hd__inv_2
* load stays low: the code is in force from the start, as every window
* restarts the DCO and its code latches are open while it is stopped.
Xdco en code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+ code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi
+ code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi
+ out clk VDD VSS dco

* Stand-in for the clk_buffer input on the DCO output
Xout_load out VSS VSS VDD VDD out_b sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------ divider and retiming
* Own supply, so that the post script can measure their power
Xdiv    clk n4 n3 n2 n1 n0 rst fb_div VDD_DIV VSS div_tspc
Xretime clk fb_div fb VDD_DIV VSS retime_flop

* TDC front element and its neighbour as the load on fb
Xtdc_front fb   line0 VDD VSS tdc_delay
Xtdc_next  line0 line1 VDD VSS tdc_delay

* ------------------------------------------------------------------ controls
* Each window stops the DCO, resets the divider, sets n, releases the reset
* and restarts the DCO. The last window changes n twice without a reset,
* each time in mid-period; the new ratio must start at the next terminal count.
Ven_drive en_drive 0 PWL(
+ 0 {vdd}  {cyc*3} {vdd}  {cyc*3.05} 0  {cyc*14.55} 0  {cyc*14.6} {vdd}
+ {cyc*17.55} {vdd}  {cyc*17.6} 0  {cyc*37.9} 0  {cyc*37.95} {vdd}  {cyc*40.9} {vdd}
+ {cyc*40.95} 0  {cyc*63.45} 0  {cyc*63.5} {vdd}  {cyc*66.45} {vdd}  {cyc*66.5} 0
+ {cyc*91.2} 0  {cyc*91.25} {vdd}  {cyc*94.2} {vdd}  {cyc*94.25} 0  {cyc*121.15} 0
+ {cyc*121.2} {vdd}  {cyc*124.15} {vdd}  {cyc*124.2} 0  {cyc*153.3} 0  {cyc*153.35} {vdd}
+ {cyc*156.3} {vdd}  {cyc*156.35} 0  {cyc*187.65} 0  {cyc*187.7} {vdd}  {cyc*190.65} {vdd}
+ {cyc*190.7} 0  {cyc*224.2} 0  {cyc*224.25} {vdd}  {cyc*227.2} {vdd}  {cyc*227.25} 0
+ {cyc*262.95} 0  {cyc*263} {vdd}  {cyc*265.95} {vdd}  {cyc*266} 0  {cyc*303.9} 0
+ {cyc*303.95} {vdd}  {cyc*306.9} {vdd}  {cyc*306.95} 0)
Vrst_drive rst_drive 0 PWL(
+ 0 0  {cyc*2.5} 0  {cyc*2.55} {vdd}  {cyc*15.55} {vdd}  {cyc*15.6} 0
+ {cyc*17.05} 0  {cyc*17.1} {vdd}  {cyc*38.9} {vdd}  {cyc*38.95} 0  {cyc*40.4} 0
+ {cyc*40.45} {vdd}  {cyc*64.45} {vdd}  {cyc*64.5} 0  {cyc*65.95} 0  {cyc*66} {vdd}
+ {cyc*92.2} {vdd}  {cyc*92.25} 0  {cyc*93.7} 0  {cyc*93.75} {vdd}  {cyc*122.15} {vdd}
+ {cyc*122.2} 0  {cyc*123.65} 0  {cyc*123.7} {vdd}  {cyc*154.3} {vdd}  {cyc*154.35} 0
+ {cyc*155.8} 0  {cyc*155.85} {vdd}  {cyc*188.65} {vdd}  {cyc*188.7} 0  {cyc*190.15} 0
+ {cyc*190.2} {vdd}  {cyc*225.2} {vdd}  {cyc*225.25} 0  {cyc*226.7} 0  {cyc*226.75} {vdd}
+ {cyc*263.95} {vdd}  {cyc*264} 0  {cyc*265.45} 0  {cyc*265.5} {vdd}  {cyc*304.9} {vdd}
+ {cyc*304.95} 0  {cyc*306.4} 0  {cyc*306.45} {vdd})
Vn4_drive n4_drive 0 PWL(
+ 0 {vdd}  {cyc*264.45} {vdd}  {cyc*264.5} 0  {cyc*305.4} 0  {cyc*305.45} {vdd})
Vn3_drive n3_drive 0 PWL(
+ 0 {vdd}  {cyc*16.05} {vdd}  {cyc*16.1} 0  {cyc*264.45} 0  {cyc*264.5} {vdd}
+ {cyc*305.4} {vdd}  {cyc*305.45} 0)
Vn2_drive n2_drive 0 PWL(
+ 0 0  {cyc*16.05} 0  {cyc*16.1} {vdd}  {cyc*122.65} {vdd}  {cyc*122.7} 0
+ {cyc*264.45} 0  {cyc*264.5} {vdd}  {cyc*319.9} {vdd}  {cyc*319.95} 0  {cyc*330.9} 0
+ {cyc*330.95} {vdd})
Vn1_drive n1_drive 0 PWL(
+ 0 {vdd}  {cyc*64.95} {vdd}  {cyc*65} 0  {cyc*122.65} 0  {cyc*122.7} {vdd}
+ {cyc*189.15} {vdd}  {cyc*189.2} 0  {cyc*264.45} 0  {cyc*264.5} {vdd})
Vn0_drive n0_drive 0 PWL(
+ 0 {vdd}  {cyc*39.4} {vdd}  {cyc*39.45} 0  {cyc*64.95} 0  {cyc*65} {vdd}
+ {cyc*92.7} {vdd}  {cyc*92.75} 0  {cyc*122.65} 0  {cyc*122.7} {vdd}  {cyc*154.8} {vdd}
+ {cyc*154.85} 0  {cyc*189.15} 0  {cyc*189.2} {vdd}  {cyc*225.7} {vdd}  {cyc*225.75} 0
+ {cyc*264.45} 0  {cyc*264.5} {vdd}  {cyc*305.4} {vdd}  {cyc*305.45} 0  {cyc*319.9} 0
+ {cyc*319.95} {vdd})
Xen_drive  en_drive  VSS VSS VDD VDD en  sky130_fd_sc_hd__inv_2
Xrst_drive rst_drive VSS VSS VDD VDD rst sky130_fd_sc_hd__inv_2
Xn4_drive  n4_drive  VSS VSS VDD VDD n4  sky130_fd_sc_hd__inv_2
Xn3_drive  n3_drive  VSS VSS VDD VDD n3  sky130_fd_sc_hd__inv_2
Xn2_drive  n2_drive  VSS VSS VDD VDD n2  sky130_fd_sc_hd__inv_2
Xn1_drive  n1_drive  VSS VSS VDD VDD n1  sky130_fd_sc_hd__inv_2
Xn0_drive  n0_drive  VSS VSS VDD VDD n0  sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------ run
.option method=trap
.tran 2p {tend} 0 {tmax}

.control
set num_threads=1
save v(clk) v(fb_div) v(fb) v(rst) v(n4) v(n3) v(n2) v(n1) v(n0) v(VDD) i(Vdd_div)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(clk) v(fb_div) v(fb) v(rst) v(n4) v(n3) v(n2) v(n1) v(n0) v(VDD) i(Vdd_div)
.endc
.end
