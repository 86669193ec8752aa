fine stage delay over the fine code, driven and loaded as in the ring
* ---------------------------------------------------------------------------
* fine_stage.sp: fine stage delay and code steps in the ring's place
* ---------------------------------------------------------------------------

* ------------------------------------------------------------------ supplies
Vdd  VDD 0 {vdd}
Vss  VSS 0 0

* ------------------------------------------------------------------ levels
Xon  VSS VSS VSS VDD VDD on  sky130_fd_sc_hd__inv_2
Xoff VDD VSS VSS VDD VDD off sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------ clock
* 800 MHz, the operating point of the ring, so the stage sees the half
* period it sees there. The edge reaches ring_in through the return branch
* of a passing coarse cell, as from cell 0 of the line.
Vsrc src 0 PULSE(0 {vdd} 0.1n 40p 40p 0.585n 1.25n)
Xck1 src   VSS VSS VDD VDD src_b  sky130_fd_sc_hd__inv_2
Xck2 src_b VSS VSS VDD VDD ret_in sky130_fd_sc_hd__inv_2
Xdrive off fwd_drive ret_in ring_in on VDD VSS dco_coarse_cell

* ------------------------------------------------------------------ ring around the stage
Xenable     on ring_in ring_out VDD VSS dco_enable
Xcopy       ring_in copy VDD VSS dco_tap
Xclock_far  on ring_in ckm_far  ckm_b_far  cks_far  cks_b_far  VDD VSS dco_code_clock_rise
Xout        ring_out out_spine VDD VSS dco_tap
Xtap        ring_out out_div   VDD VSS dco_tap

Xfine ring_out line_in seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ fine4 fine3 fine2 fine1 fine0 VDD VSS dco_fine_stage

* Cell 0 turning the edge, as in band 30, and the line flop clock.
Xcell0      line_in fwd1 off ret_cell0 off VDD VSS dco_coarse_cell
Xclock_line on line_in ckm_line ckm_b_line cks_line cks_b_line VDD VSS dco_code_clock

* ------------------------------------------------------------------ code
* 49 codes of 5 ns (four periods) in rising order, after 2.5 ns more at
* code 0 for the start: the carries of the binary bits in the lowest and the
* highest segment, every segment step and both ends of the word. Every
* source is inverted by its kit inverter.
Vseg14  seg14_b  0 PWL(0 {vdd} 192.5n {vdd} 192.55n 0)
Vseg13  seg13_b  0 PWL(0 {vdd} 182.5n {vdd} 182.55n 0)
Vseg12  seg12_b  0 PWL(0 {vdd} 172.5n {vdd} 172.55n 0)
Vseg11  seg11_b  0 PWL(0 {vdd} 162.5n {vdd} 162.55n 0)
Vseg10  seg10_b  0 PWL(0 {vdd} 152.5n {vdd} 152.55n 0)
Vseg9   seg9_b   0 PWL(0 {vdd} 142.5n {vdd} 142.55n 0)
Vseg8   seg8_b   0 PWL(0 {vdd} 132.5n {vdd} 132.55n 0)
Vseg7   seg7_b   0 PWL(0 {vdd} 122.5n {vdd} 122.55n 0)
Vseg6   seg6_b   0 PWL(0 {vdd} 112.5n {vdd} 112.55n 0)
Vseg5   seg5_b   0 PWL(0 {vdd} 102.5n {vdd} 102.55n 0)
Vseg4   seg4_b   0 PWL(0 {vdd} 92.5n {vdd} 92.55n 0)
Vseg3   seg3_b   0 PWL(0 {vdd} 82.5n {vdd} 82.55n 0)
Vseg2   seg2_b   0 PWL(0 {vdd} 72.5n {vdd} 72.55n 0)
Vseg1   seg1_b   0 PWL(0 {vdd} 62.5n {vdd} 62.55n 0)
Vseg0   seg0_b   0 PWL(0 {vdd} 52.5n {vdd} 52.55n 0)
Vfine4  fine4_b  0 PWL(0 {vdd} 42.5n {vdd} 42.55n 0 52.5n 0 52.55n {vdd} 57.5n {vdd} 57.55n 0
+ 62.5n 0 62.55n {vdd} 67.5n {vdd} 67.55n 0 72.5n 0 72.55n {vdd} 77.5n {vdd} 77.55n 0
+ 82.5n 0 82.55n {vdd} 87.5n {vdd} 87.55n 0 92.5n 0 92.55n {vdd} 97.5n {vdd} 97.55n 0
+ 102.5n 0 102.55n {vdd} 107.5n {vdd} 107.55n 0 112.5n 0 112.55n {vdd} 117.5n {vdd} 117.55n 0
+ 122.5n 0 122.55n {vdd} 127.5n {vdd} 127.55n 0 132.5n 0 132.55n {vdd} 137.5n {vdd} 137.55n 0
+ 142.5n 0 142.55n {vdd} 147.5n {vdd} 147.55n 0 152.5n 0 152.55n {vdd} 157.5n {vdd} 157.55n 0
+ 162.5n 0 162.55n {vdd} 167.5n {vdd} 167.55n 0 172.5n 0 172.55n {vdd} 177.5n {vdd} 177.55n 0
+ 182.5n 0 182.55n {vdd} 187.5n {vdd} 187.55n 0 192.5n 0 192.55n {vdd} 232.5n {vdd} 232.55n 0)
Vfine3  fine3_b  0 PWL(0 {vdd} 32.5n {vdd} 32.55n 0 42.5n 0 42.55n {vdd} 47.5n {vdd} 47.55n 0
+ 52.5n 0 52.55n {vdd} 57.5n {vdd} 57.55n 0 62.5n 0 62.55n {vdd} 67.5n {vdd} 67.55n 0
+ 72.5n 0 72.55n {vdd} 77.5n {vdd} 77.55n 0 82.5n 0 82.55n {vdd} 87.5n {vdd} 87.55n 0
+ 92.5n 0 92.55n {vdd} 97.5n {vdd} 97.55n 0 102.5n 0 102.55n {vdd} 107.5n {vdd} 107.55n 0
+ 112.5n 0 112.55n {vdd} 117.5n {vdd} 117.55n 0 122.5n 0 122.55n {vdd} 127.5n {vdd} 127.55n 0
+ 132.5n 0 132.55n {vdd} 137.5n {vdd} 137.55n 0 142.5n 0 142.55n {vdd} 147.5n {vdd} 147.55n 0
+ 152.5n 0 152.55n {vdd} 157.5n {vdd} 157.55n 0 162.5n 0 162.55n {vdd} 167.5n {vdd} 167.55n 0
+ 172.5n 0 172.55n {vdd} 177.5n {vdd} 177.55n 0 182.5n 0 182.55n {vdd} 187.5n {vdd} 187.55n 0
+ 192.5n 0 192.55n {vdd} 222.5n {vdd} 222.55n 0 232.5n 0 232.55n {vdd} 237.5n {vdd} 237.55n 0)
Vfine2  fine2_b  0 PWL(0 {vdd} 22.5n {vdd} 22.55n 0 32.5n 0 32.55n {vdd} 37.5n {vdd} 37.55n 0
+ 42.5n 0 42.55n {vdd} 47.5n {vdd} 47.55n 0 52.5n 0 52.55n {vdd} 57.5n {vdd} 57.55n 0
+ 62.5n 0 62.55n {vdd} 67.5n {vdd} 67.55n 0 72.5n 0 72.55n {vdd} 77.5n {vdd} 77.55n 0
+ 82.5n 0 82.55n {vdd} 87.5n {vdd} 87.55n 0 92.5n 0 92.55n {vdd} 97.5n {vdd} 97.55n 0
+ 102.5n 0 102.55n {vdd} 107.5n {vdd} 107.55n 0 112.5n 0 112.55n {vdd} 117.5n {vdd} 117.55n 0
+ 122.5n 0 122.55n {vdd} 127.5n {vdd} 127.55n 0 132.5n 0 132.55n {vdd} 137.5n {vdd} 137.55n 0
+ 142.5n 0 142.55n {vdd} 147.5n {vdd} 147.55n 0 152.5n 0 152.55n {vdd} 157.5n {vdd} 157.55n 0
+ 162.5n 0 162.55n {vdd} 167.5n {vdd} 167.55n 0 172.5n 0 172.55n {vdd} 177.5n {vdd} 177.55n 0
+ 182.5n 0 182.55n {vdd} 187.5n {vdd} 187.55n 0 192.5n 0 192.55n {vdd} 212.5n {vdd} 212.55n 0
+ 222.5n 0 222.55n {vdd} 227.5n {vdd} 227.55n 0 232.5n 0 232.55n {vdd} 237.5n {vdd} 237.55n 0)
Vfine1  fine1_b  0 PWL(0 {vdd} 12.5n {vdd} 12.55n 0 22.5n 0 22.55n {vdd} 27.5n {vdd} 27.55n 0
+ 32.5n 0 32.55n {vdd} 37.5n {vdd} 37.55n 0 42.5n 0 42.55n {vdd} 47.5n {vdd} 47.55n 0
+ 52.5n 0 52.55n {vdd} 57.5n {vdd} 57.55n 0 62.5n 0 62.55n {vdd} 67.5n {vdd} 67.55n 0
+ 72.5n 0 72.55n {vdd} 77.5n {vdd} 77.55n 0 82.5n 0 82.55n {vdd} 87.5n {vdd} 87.55n 0
+ 92.5n 0 92.55n {vdd} 97.5n {vdd} 97.55n 0 102.5n 0 102.55n {vdd} 107.5n {vdd} 107.55n 0
+ 112.5n 0 112.55n {vdd} 117.5n {vdd} 117.55n 0 122.5n 0 122.55n {vdd} 127.5n {vdd} 127.55n 0
+ 132.5n 0 132.55n {vdd} 137.5n {vdd} 137.55n 0 142.5n 0 142.55n {vdd} 147.5n {vdd} 147.55n 0
+ 152.5n 0 152.55n {vdd} 157.5n {vdd} 157.55n 0 162.5n 0 162.55n {vdd} 167.5n {vdd} 167.55n 0
+ 172.5n 0 172.55n {vdd} 177.5n {vdd} 177.55n 0 182.5n 0 182.55n {vdd} 187.5n {vdd} 187.55n 0
+ 192.5n 0 192.55n {vdd} 202.5n {vdd} 202.55n 0 212.5n 0 212.55n {vdd} 217.5n {vdd} 217.55n 0
+ 222.5n 0 222.55n {vdd} 227.5n {vdd} 227.55n 0 232.5n 0 232.55n {vdd} 237.5n {vdd} 237.55n 0)
Vfine0  fine0_b  0 PWL(0 {vdd} 7.5n {vdd} 7.55n 0 12.5n 0 12.55n {vdd} 17.5n {vdd} 17.55n 0
+ 22.5n 0 22.55n {vdd} 27.5n {vdd} 27.55n 0 32.5n 0 32.55n {vdd} 37.5n {vdd} 37.55n 0
+ 42.5n 0 42.55n {vdd} 47.5n {vdd} 47.55n 0 52.5n 0 52.55n {vdd} 57.5n {vdd} 57.55n 0
+ 62.5n 0 62.55n {vdd} 67.5n {vdd} 67.55n 0 72.5n 0 72.55n {vdd} 77.5n {vdd} 77.55n 0
+ 82.5n 0 82.55n {vdd} 87.5n {vdd} 87.55n 0 92.5n 0 92.55n {vdd} 97.5n {vdd} 97.55n 0
+ 102.5n 0 102.55n {vdd} 107.5n {vdd} 107.55n 0 112.5n 0 112.55n {vdd} 117.5n {vdd} 117.55n 0
+ 122.5n 0 122.55n {vdd} 127.5n {vdd} 127.55n 0 132.5n 0 132.55n {vdd} 137.5n {vdd} 137.55n 0
+ 142.5n 0 142.55n {vdd} 147.5n {vdd} 147.55n 0 152.5n 0 152.55n {vdd} 157.5n {vdd} 157.55n 0
+ 162.5n 0 162.55n {vdd} 167.5n {vdd} 167.55n 0 172.5n 0 172.55n {vdd} 177.5n {vdd} 177.55n 0
+ 182.5n 0 182.55n {vdd} 187.5n {vdd} 187.55n 0 192.5n 0 192.55n {vdd} 197.5n {vdd} 197.55n 0
+ 202.5n 0 202.55n {vdd} 207.5n {vdd} 207.55n 0 212.5n 0 212.55n {vdd} 217.5n {vdd} 217.55n 0
+ 222.5n 0 222.55n {vdd} 227.5n {vdd} 227.55n 0 232.5n 0 232.55n {vdd} 242.5n {vdd} 242.55n 0)

Xseg14 seg14_b VSS VSS VDD VDD seg14 sky130_fd_sc_hd__inv_2
Xseg13 seg13_b VSS VSS VDD VDD seg13 sky130_fd_sc_hd__inv_2
Xseg12 seg12_b VSS VSS VDD VDD seg12 sky130_fd_sc_hd__inv_2
Xseg11 seg11_b VSS VSS VDD VDD seg11 sky130_fd_sc_hd__inv_2
Xseg10 seg10_b VSS VSS VDD VDD seg10 sky130_fd_sc_hd__inv_2
Xseg9  seg9_b  VSS VSS VDD VDD seg9  sky130_fd_sc_hd__inv_2
Xseg8  seg8_b  VSS VSS VDD VDD seg8  sky130_fd_sc_hd__inv_2
Xseg7  seg7_b  VSS VSS VDD VDD seg7  sky130_fd_sc_hd__inv_2
Xseg6  seg6_b  VSS VSS VDD VDD seg6  sky130_fd_sc_hd__inv_2
Xseg5  seg5_b  VSS VSS VDD VDD seg5  sky130_fd_sc_hd__inv_2
Xseg4  seg4_b  VSS VSS VDD VDD seg4  sky130_fd_sc_hd__inv_2
Xseg3  seg3_b  VSS VSS VDD VDD seg3  sky130_fd_sc_hd__inv_2
Xseg2  seg2_b  VSS VSS VDD VDD seg2  sky130_fd_sc_hd__inv_2
Xseg1  seg1_b  VSS VSS VDD VDD seg1  sky130_fd_sc_hd__inv_2
Xseg0  seg0_b  VSS VSS VDD VDD seg0  sky130_fd_sc_hd__inv_2
Xfine4 fine4_b VSS VSS VDD VDD fine4 sky130_fd_sc_hd__inv_2
Xfine3 fine3_b VSS VSS VDD VDD fine3 sky130_fd_sc_hd__inv_2
Xfine2 fine2_b VSS VSS VDD VDD fine2 sky130_fd_sc_hd__inv_2
Xfine1 fine1_b VSS VSS VDD VDD fine1 sky130_fd_sc_hd__inv_2
Xfine0 fine0_b VSS VSS VDD VDD fine0 sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------ analysis
* Against a run with a 0.5 ps step limit and reltol 1e-5 at ss_hot, no code
* step moved by more than 0.02 ps and no delay by more than 0.3 ps.
.option method=trap klu
.tran 10p 247.5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata fine_stage.txt v(VDD) v(ring_in) v(ring_out) v(line_in)
+ v(seg14) v(seg13) v(seg12) v(seg11) v(seg10) v(seg9) v(seg8) v(seg7) v(seg6) v(seg5)
+ v(seg4) v(seg3) v(seg2) v(seg1) v(seg0) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0)
.endc
.end
