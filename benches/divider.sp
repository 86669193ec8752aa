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
* At 52 steps a cycle the clock keeps the 50 that the post script asks for
* at every corner. The count is exact at any step that resolves the edges,
* and the trapezoidal rule lengthens the period by about 1 % at this step,
* so the divider runs within about 1 % of the top-code clock.
.param tmax = {cyc / 52}
.param tend = {cyc * 121.8}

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
* One window runs from a reset at n = 4 to the stop of the DCO. The first
* count is at 4, as in calibration. n then takes every ratio from 8 to 16
* for one period, the small ratios first because the schedule drifts with
* the cycles run, and ends at 4, as in the fine band search, until the DCO
* stops. Each change lands three quarters into its period, after the fall
* of fb and ahead of the terminal count that takes it up, and the change to
* 8 lands halfway through the first count. The order moves every n bit both
* ways through the latch:
*   first count 4, then 8, 9, 10, 11, 12, 16, 13, 14, 15 and 4 to the end
* The operating point already holds the divider in reset with the DCO
* stopped, so the window opens half a cycle after the start.
Ven_drive en_drive 0 PWL(
+ 0 {vdd}  {cyc*1} {vdd}  {cyc*1.05} 0  {cyc*120.95} 0  {cyc*121} {vdd})
Vrst_drive rst_drive 0 PWL(
+ 0 0  {cyc*0.5} 0  {cyc*0.55} {vdd}  {cyc*121.5} {vdd}  {cyc*121.55} 0)
Vn4_drive n4_drive 0 PWL(
+ 0 {vdd}  {cyc*51.93} {vdd}  {cyc*51.98} 0  {cyc*66.93} 0  {cyc*66.98} {vdd})
Vn3_drive n3_drive 0 PWL(
+ 0 {vdd}  {cyc*2.93} {vdd}  {cyc*2.98} 0  {cyc*51.93} 0  {cyc*51.98} {vdd}
+ {cyc*66.93} {vdd}  {cyc*66.98} 0  {cyc*109.18} 0  {cyc*109.23} {vdd})
Vn2_drive n2_drive 0 PWL(
+ 0 0  {cyc*2.93} 0  {cyc*2.98} {vdd}  {cyc*40.18} {vdd}  {cyc*40.23} 0
+ {cyc*51.93} 0  {cyc*51.98} {vdd}  {cyc*66.93} {vdd}  {cyc*66.98} 0)
Vn1_drive n1_drive 0 PWL(
+ 0 {vdd}  {cyc*19.68} {vdd}  {cyc*19.73} 0  {cyc*40.18} 0  {cyc*40.23} {vdd}
+ {cyc*80.68} {vdd}  {cyc*80.73} 0  {cyc*109.18} 0  {cyc*109.23} {vdd})
Vn0_drive n0_drive 0 PWL(
+ 0 {vdd}  {cyc*10.93} {vdd}  {cyc*10.98} 0  {cyc*19.68} 0  {cyc*19.73} {vdd}
+ {cyc*29.43} {vdd}  {cyc*29.48} 0  {cyc*40.18} 0  {cyc*40.23} {vdd}
+ {cyc*66.93} {vdd}  {cyc*66.98} 0  {cyc*80.68} 0  {cyc*80.73} {vdd}
+ {cyc*94.43} {vdd}  {cyc*94.48} 0  {cyc*109.18} 0  {cyc*109.23} {vdd})
Xen_drive  en_drive  VSS VSS VDD VDD en  sky130_fd_sc_hd__inv_2
Xrst_drive rst_drive VSS VSS VDD VDD rst sky130_fd_sc_hd__inv_2
Xn4_drive  n4_drive  VSS VSS VDD VDD n4  sky130_fd_sc_hd__inv_2
Xn3_drive  n3_drive  VSS VSS VDD VDD n3  sky130_fd_sc_hd__inv_2
Xn2_drive  n2_drive  VSS VSS VDD VDD n2  sky130_fd_sc_hd__inv_2
Xn1_drive  n1_drive  VSS VSS VDD VDD n1  sky130_fd_sc_hd__inv_2
Xn0_drive  n0_drive  VSS VSS VDD VDD n0  sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------ run
* KLU solves this deck in under 60 % of the time of the default solver.
* Device bypass skips the parked coarse cells and the idle code flops of the
* DCO, which hold still at the top code.
.option method=trap klu bypass=1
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
