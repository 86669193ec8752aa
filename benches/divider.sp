divider count at the DCO top code
* ---------------------------------------------------------------------------
* divider.sp: div_tspc and retime_flop counts at the DCO top code
* ---------------------------------------------------------------------------

.include $ROOT/spice/dco.spice

* ------------------------------------------------------------------ supplies
Vdd     VDD     0 {vdd}
Vdd_div VDD_DIV 0 {vdd}
Vss     VSS     0 0

* Schedule times are in cycles of cyc, within about 1 % of the top-code
* period at each corner, and every ratio change lands three quarters into
* its period, so the schedule holds for a DCO 2 % off cyc. A DCO further
* off leaves a ratio without a whole period, or gets under 50 time steps a
* cycle, and the post script fails the run in both cases.
.param cyc  = {vdd > 1.85 ? 0.61n : (vdd < 1.75 ? 0.98n : 0.76n)}
.param tmax = {cyc / 58}
.param tend = {cyc * 161.0}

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
* Three windows each stop the DCO, reset the divider, set n, release the
* reset and restart the DCO, so the first count is checked at n = 4, 11 and
* 16, which load every n bit both ways. Within a window n changes after the
* fall of fb in each period, and the new ratio must start at the next
* terminal count:
*   window 1   4, one period
*   window 2   11, then 8, 9 and 10
*   window 3   16, then 15, 14, 13 and 12
Ven_drive en_drive 0 PWL(
+ 0 {vdd}  {cyc*3} {vdd}  {cyc*3.05} 0  {cyc*12.55} 0  {cyc*12.6} {vdd}
+ {cyc*15.55} {vdd}  {cyc*15.6} 0  {cyc*67.55} 0  {cyc*67.6} {vdd}
+ {cyc*70.55} {vdd}  {cyc*70.6} 0  {cyc*159.55} 0  {cyc*159.6} {vdd})
Vrst_drive rst_drive 0 PWL(
+ 0 0  {cyc*2.5} 0  {cyc*2.55} {vdd}  {cyc*13.55} {vdd}  {cyc*13.6} 0
+ {cyc*15.05} 0  {cyc*15.1} {vdd}  {cyc*68.55} {vdd}  {cyc*68.6} 0
+ {cyc*70.05} 0  {cyc*70.1} {vdd}  {cyc*160.55} {vdd}  {cyc*160.6} 0)
Vn4_drive n4_drive 0 PWL(
+ 0 {vdd}  {cyc*69.05} {vdd}  {cyc*69.1} 0  {cyc*98.48} 0  {cyc*98.53} {vdd})
Vn3_drive n3_drive 0 PWL(
+ 0 {vdd}  {cyc*14.05} {vdd}  {cyc*14.1} 0  {cyc*69.05} 0  {cyc*69.1} {vdd}
+ {cyc*98.48} {vdd}  {cyc*98.53} 0)
Vn2_drive n2_drive 0 PWL(
+ 0 0  {cyc*14.05} 0  {cyc*14.1} {vdd}  {cyc*98.48} {vdd}  {cyc*98.53} 0)
Vn1_drive n1_drive 0 PWL(
+ 0 {vdd}  {cyc*14.05} {vdd}  {cyc*14.1} 0  {cyc*34.48} 0  {cyc*34.53} {vdd}
+ {cyc*51.48} {vdd}  {cyc*51.53} 0  {cyc*69.05} 0  {cyc*69.1} {vdd}
+ {cyc*98.48} {vdd}  {cyc*98.53} 0  {cyc*127.48} 0  {cyc*127.53} {vdd})
Vn0_drive n0_drive 0 PWL(
+ 0 {vdd}  {cyc*14.05} {vdd}  {cyc*14.1} 0  {cyc*34.48} 0  {cyc*34.53} {vdd}
+ {cyc*43.48} {vdd}  {cyc*43.53} 0  {cyc*51.48} 0  {cyc*51.53} {vdd}
+ {cyc*98.48} {vdd}  {cyc*98.53} 0  {cyc*113.48} 0  {cyc*113.53} {vdd}
+ {cyc*127.48} {vdd}  {cyc*127.53} 0  {cyc*140.48} 0  {cyc*140.53} {vdd})
Xen_drive  en_drive  VSS VSS VDD VDD en  sky130_fd_sc_hd__inv_2
Xrst_drive rst_drive VSS VSS VDD VDD rst sky130_fd_sc_hd__inv_2
Xn4_drive  n4_drive  VSS VSS VDD VDD n4  sky130_fd_sc_hd__inv_2
Xn3_drive  n3_drive  VSS VSS VDD VDD n3  sky130_fd_sc_hd__inv_2
Xn2_drive  n2_drive  VSS VSS VDD VDD n2  sky130_fd_sc_hd__inv_2
Xn1_drive  n1_drive  VSS VSS VDD VDD n1  sky130_fd_sc_hd__inv_2
Xn0_drive  n0_drive  VSS VSS VDD VDD n0  sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------ run
* KLU solves this deck in under 60 % of the time of the default solver.
.option method=trap klu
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
