.. ---------------------------------------------------------------------------
.. failures.rst: closed-loop bring-up, block swaps and failures
.. ---------------------------------------------------------------------------

===================================
vertile closed-loop bring-up record
===================================

1. Order of the block swaps
===========================

The loop was first closed with every analog block as a behavioural stand-in
(bench-only files since removed) around the co-simulated logic. Blocks were then swapped
for their transistors one at a time, in the order in which their schematics
appeared. The table below lists the steps and what each run gave at tt. All
figures come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Step
     - Transistor blocks
     - Result
   * - 1
     - none (DCO, divider, retime flop, TDC as stand-ins)
     - Logic and cosimulation work, one band crossed, not settled in 50
       cycles (entry 3).
   * - 2
     - dco
     - Open-loop search runs; the bands do not overlap (entry 5). The closed
       loop was stopped by the bench time-out (entry 6).
   * - 3
     - dco, div_tspc, retime_flop, tdc, clk_buffer, replica, cal_arbiter
     - Run ``loopall`` with ``--start lock``: 73 minutes of closed loop, start
       error 636 ps, and the loop ran away one band a cycle (entries 7 and 8).
   * - 4
     - none, after the fixes of entries 7 and 8
     - Run ``loopstand`` with ``--start lock``: start error 299 ps, final
       error 12.8 ps over the last 5 of 25 cycles, no crossing.

2. Failures
===========

Each entry gives what was seen, its cause and the fix.

1. **Wide cosimulation ports read the wrong bits.**
   A 39-bit output through d_cosim came out with bits 32 and above taken from
   the low bits. Cause: the Verilator shim of ngspice builds its bit masks as
   ``1 << n`` in a 32-bit integer. Fix: ``cosim_top`` has no port wider than
   32 bits (``control``, ``tdc_q`` in; ``code``, ``pass`` out).

2. **Cosimulation ports are not in declaration order.**
   vlnggen lists the ports of the library by Verilator's storage width, so
   ``control`` comes before ``tdc_q`` and ``code`` before ``pass``. Fix: the
   loop bench reads the order from the generated ``inputs.h`` and
   ``outputs.h`` and builds the d_cosim node lists from them.

3. **Pull-in from the band below takes more than 50 cycles.**
   With stand-ins, the loop started at (25, 507) against a lock point at
   (26, 193) with X = 171, so the DCO was 26 fine codes slow. The phase error
   grew past the TDC range to 1.7 ns, the TDC saturated at 16 steps, and the
   integral path climbed by only beta x 16 = 0.5 codes a cycle. Cause: a
   start with a frequency error larger than the proportional kick of the
   first error, without the frequency-locked step that the full logic will
   have. Fix: where the lock point lies in the top X codes of its band, the
   bench starts from the band above at the same period, inside its
   hysteresis, and the first correction borrows. Elsewhere the frequency error
   at the start equals the distance of the lock point to the foot of its
   band, and the run may not settle.

4. **Open-loop steps too short for the schematic DCO.**
   The first staircase sized its dwell from the period budget of the plan,
   but the schematic DCO ran at 800 ps at (30, 511) where the budget gives
   510 ps, with a coarse step of 330 ps, so only two edges fell in some
   windows. Fix: a first short run measures the two top bands, and a second
   run measures the three bands around the target with dwell times from the
   model fitted to the first.

5. **No overlap between coarse bands.**
   At tt the first DCO gave (30, 0) = 1052 ps and (29, 511) = 1168 ps,
   and the revised fine stage gave (30, 0) = 944 ps and (29, 511) = 1096 ps.
   In both the fine range (215 and 233 ps) is below the coarse step (333 and
   350 ps), so no X exists. The bench stops with an error in this case. Until
   the DCO is changed, the loop is run with ``--start lock`` from the lock
   code, with X = 511 and no crossing.

6. **Closed loop stopped by the bench time-out.**
   The first closed loop with the transistor DCO was stopped by signoff after
   30 minutes, its default limit for a command. Fix: the bench entry sets
   ``minutes``, and the decks use the KLU solver (``.option klu``), which ran
   a 30 ns slice of the loop deck in 82 s against 122 s with the default
   solver.

7. **Runaway with X = 511.**
   Started at the lock code (29, 173) with X = 511 and H = 8, the code map
   borrowed at every cycle, because every F below X - H = 503 borrows, and
   K fell from 29 to 5 in 25 cycles. Cause: the bench used the X of a failed
   calibration without forbidding crossings, which the sequencer is to do.
   Fix: the lock start sets H = X, so that F runs down to 0 before it borrows.

8. **Start phase error twice the target.**
   The divider release time came from a straight-line fit of the first fb
   time against the period at two codes, and gave 636 ps for a target of
   300 ps. Cause: the count of DCO edges before the first fb depends on the
   DCO phase at the release, which the fit cannot predict. Fix: a short run
   of the same start to the first fb edge, after which REF is moved to give
   the target error. With stand-ins it gave 299 ps.


3. Block failures
=================

Each entry names the block, what was seen in its bench on the schematic, the cause and the fix.

Fine stage
----------

1. **Varactor source node floated.** A bit turned off left the internal source node of its NAND floating, and it charged over many cycles, so the stage stayed slow long after the change and showed false steps of up to 1.5 ps. Fix: a keeper PMOS holds the source node at VDD while the bit is off, which also raised the on/off ratio to 2.95.
2. **Bank split over two nodes.** Spreading the varactors over both buffer nodes changed the unit step by about 3.5 times across the code. Fix: every unit sits on the one tuned node, which keeps the large bits within 6 % of their weight.
3. **Fixed delay 150 ps at tt against 110 ps.** With a ratio near 3 the switched-off bank alone costs about a third of the range, and the two inverters with the bank wire add about 80 ps that did not move with driver size. Not fixed. The DCO still reaches 1306 MHz at tt.

Coarse stage and DCO
--------------------

4. **Coarse step 200 ps, then 160 ps one way at tt against 65 to 90 ps.** The first cell used standard-threshold stacks and large select devices. Low-threshold NMOS, minimum select devices and a small turning branch gave 160 ps. That cell still had four gate stages a step (forward NAND and inverter, two return NANDs) at about 40 ps each, so the fine range was 0.55 of a coarse step, no compensation code existed, and at ss_hot no code gave 800 MHz. Fix: a cell of two inverting stages a step, in even (NAND forward gate) and odd (NOR forward gate) versions, with clocked-inverter return branches; 78.5 ps at tt and an overlap ratio of 1.66. The steps of that redesign:

   - **First inverting cell gave 151 ps a step.** An AOI22 return gate stacked the signal paths on a shared, switching pull-up node. Fix: separate clocked-inverter branches with wide select devices at the rail.

   - **Code flops never captured at 1.25 GHz.** The master clock dipped only to 1.6 V, because the clock cells were sized for the slower first ring. Fix: clock chain about twice as large.

   - **Slow ring_in edge after K 30 to 29.** The select settled about 550 ps after line_in fell, when line_in was already high again, so the turning and return branches fought. Fix: three flop clock groups (cells 0 and 1 with the fine bits on ring_in falling, cells 2 to 6 on line_in falling, cells 7 to 29 on ring_in rising).

   - **Top-band step 190 ps against 148 ps in the middle bands.** The weak turning branch drove a large return input. Fix: a larger turning branch with wide select devices.

   - **Steps alternate between even and odd cells.** The NAND cells were slower (178 against 134 ps of period). A larger NAND brought it to 167 and 145 ps. Partly fixed.

5. **Code change while the edge was in flight.** A cell that starts to pass while its forward input is high drops its return output, and the NAND multiplexer glitches when its select falls with both inputs high. Fix: code flops clocked from ring nodes, so that each select changes while its cell is at rest.
6. **A jump (29, 511) to (25, 290) gave a 302 ps pulse (first coarse cell).** The flop clock took about 420 ps through a weak driver into 39 flops, so the selects changed after the edge had reached cell 1. Fix: cells 0 to 4 and the fine bits take a second flop clock from the fine stage output, which falls earlier.
7. **Reworked flop clock never toggled.** Its 70 fF master clock net was pulled up through two series PMOS, too slowly for the 330 ps window. Fix: resized, and the flops split over two clock cells.
8. **Periods 4.6 % long and 30 ps noisy.** The default time-step control let large steps through. Fix: trtol = 1 with KLU, within 1.2 % of a 5 ps fixed-step run at half its cost.

Divider and retiming flop
-------------------------

9. **Floating flop outputs.** The TSPC outputs float while the clock is low, and the gates they drive pulled them to mid-rail, so the counter miscounted. Fix: a weak keeper (L = 1 um) on every flop output.
10. **Weak clock buffer.** The clock inside the divider swung only 0.04 to 1.49 V at 2.1 GHz. Fix: the two buffer inverters resized to 1/2 um and 4/8 um.
11. **Carry chain too slow.** The one-cycle carry took 480 ps against a 476 ps period. Fix: bits 2 to 4 have two cycles, with count0 choosing toggle or hold in one gate.
12. **Setup on bit 1 at 2.2 GHz.** A glitch on the bit-1 XOR and a slow clock-to-output broke the count. Low-threshold NMOS moved the limit to between 1.94 and 2.49 GHz at tt, short of the 2.1 GHz aim but above the DCO's top code of 1.32 GHz.

TDC
---

13. **Even and odd slices decided on edges of opposite polarity.** The slice of the first landing was a precharged sense amplifier with an SR hold latch, comparing the input and output of its own line inverter, and ``tdc_slice_inv`` was the same cell with its inputs swapped. An earlier form of this record said the sense amplifier had been replaced by a master-slave flop, which was wrong. Codes alternated 40 and 24 ps wide at tt (DNL 1.24), because even slices decided on a rising input and odd slices on a falling one. Fix: see entries 8 and 9 of section 4.
14. **Decisions against a fixed reference were slow.** A sense amplifier against a 0.89 V reference took about 300 ps to decide, and the arriving edge overturned it. Fix: the sampler compares two line nodes.
15. **trtol = 20 to speed the sweep.** It gave false sampler glitches and 20 ps of strobe timing noise. Fix: the default trtol with KLU.

Arbiter and calibration
-----------------------

16. **Master-slave flop arbiter.** Its setup time gave a dead zone near 110 ps, and a matched clock delay left 6.8 ps of offset at ss_hot. Fix: sense-amplifier flops that take their own clock as the reference, within 0.3 ps at every corner.
17. **Judging the 4th fb edge aliased.** fb is high for only two DCO periods at N = 4, so the 4th-edge comparison read wrong once the two periods differed by more than 12 %. Fix: the arbiter judges the first retimed fb edge, and the paths are stopped halfway between the slower path's judged edge and the faster path's next one.
18. **Six decisions against the measured periods.** The main fb alone drove the TDC front, so its edge was slower and the arbiter, which compares voltages, read it about 25 ps late. The two-pass mean cancelled it. Fix: two line elements on the replica fb as well.
19. **Search in steps of 2 from a 38-code offset took 40 comparisons.** Fix: steps of 4 at the boundaries and 8 inside the band, then halving.

Open misses of the sign-off run
-------------------------------

20. **Fine step 5.49 ps at ss_hot.** The largest step was at the fine MSB carry (255 to 256) in band 30, where the step raised the period. Fixed by the segmented bank (entry 1 of section 4).
21. **Glitch row at 39.5 to 40.8 % of the new period.** Part of it was the definition, which counted ordinary pulses of the old band against a period 15 % longer, and part a carry that ran half a period at a mixed code. With the change defined from the first acting bit and the new code path, the row reads 43.7 % at tt, 43.9 % at ff_cold and 45.2 % at ss_hot (entry 17 of section 4).


4. Failures met in the repairs
==============================

Each entry names the block, what was seen on the schematic, the cause and the fix.

Fine stage
----------

1. **Fine code not monotonic.** Bench ``dco`` at tt, with fine steps timed as a, b, a pairs, found the step 255 to 256 in band 28 raising the period by 1.53 ps, and 15 to 16, 271 to 272 and 287 to 288 raising it by 0.6 to 1.0 ps. Cause: each bit's weight was set by gate area at lengths from 0.245 to 1 um, and overlap and fringe capacitance do not scale with it, so bit 8 (6.52 um at L = 1 um) weighed less than bits 0 to 7 together. Fix: 15 equal thermometer segments of 32 units over five binary bits, the small bits sized from their measured carry steps (bits 0 and 1 as the difference of a device pair).
2. **One NAND a unit cost delay and range.** A full NAND for every 16-code unit put 31 pull-ups on the tune node, 34 ps more fixed delay and 10 ps less range at ss_hot. Fix: one NAND a segment, its two unit varactors and two switches repeated.
3. **Range capped at 800 MHz.** At code 0 the tune node did not finish its swing in the 625 ps half period: the same stage gave 288 ps of range at 500 MHz against 218 ps at 800 MHz, and a larger bank on the same driver gave less. Fix: the bank sized together with its driver (2.6/5.2 um) and a smaller second stage (1.3/2.6 um), whose delay follows the tune slope.
4. **Binary bits too heavy against a segment.** With bit 4 0.01 um wider than a segment unit, the step 31 to 32 was 0.07 ps at ss_hot. Fix: bit 4 0.02 um narrower than the unit and bits 0 to 3 scaled down 5 %.
5. **Scratch decks without nrd and nrs read 26 ps fast at tt.** The cells carry nrd = 0.29/W. Fix: sizing redone with them.
6. **One-cell bench timed edges across a code change and loaded the stage with one NAND2.** At ss_hot the third edge of a code arrived after the next change (0.19 ps error). Fix: edges whose code differs at input and output are dropped, each code is held four periods, and the stage sits between a coarse cell's drive and the real load of cell 0 and the flop clock.
7. **f_max at ss_hot under 1 GHz.** The enable NAND and inverter took 248 ps rise plus fall at ss_hot. Fix: low-threshold NMOS and wider devices in dco_enable (197 ps), and the fine stage's fixed delay from 484 to 438 ps; the ring's top code went from 1032 to 954 ps at ss_hot in a scratch deck.

TDC
---

8. **Even and odd slices decided on edges of opposite polarity.** Fix: the line is two complementary inverter chains, and each slice inverts both rails and passes them on crossed, so every sampler has its plus input on the rising rail and its minus input on the falling rail. One slice cell serves every position and ``tdc_slice_inv`` is removed. DNL 0.43 at tt, 0.53 at ss_hot and 0.57 at ff_cold (bench ``tdc``, sweep step a tenth of an LSB).
9. **Rails out of step at the entry.** 28 ps of rail skew at slice 0, decaying over about 10 slices, made the low codes alternate. Cause: the first stages were unmatched and the pass gate's delay followed the edge rate of the pin's driver. Fix: ``tdc_split`` buffers each pin and drives one rail through an inverter and the other through an always-on pass gate, both 2/4.7 um, with small cross-coupled inverters at its output. Skew is under 6 ps at every corner.
10. **Cross-coupling in every slice slowed the line.** The step rose to 31.0 ps at tt. Fix: cross-coupling only in ``tdc_split`` (27.25 ps). Code widths still alternate by up to 0.3 LSB, most at ss_hot.
11. **Previous fb pulse still in the line.** 13 bubbles at the latest leads, because the falling edge of the last pulse had not left the line before the strobe. Fix: the bench's cycle is the fb width plus 36 LSB minus the latest lead.
12. **Full-scale lead read short at the pins.** At ss_hot the 1 ns lead measured 0.938 ns and was taken as a sweep sample. Fix: the sweep is split off at 0.85 ns and full-scale leads are matched within 150 ps.
13. **Offset of three LSB.** Code 16 was read with fb about 3 LSB late, and after the new line +0.4 to +0.7 LSB. Fix: the strobe path is nine ``tdc_delay`` elements with one more hung on the fourth node as a trim load of about half an LSB. The centre of code 16, the decode's zero, lies within 0.18 LSB of zero lead at every corner.
14. **Code 1 is 0.4 to 0.6 LSB wide at every corner.** It stayed wide with a dummy slice ahead of slice 0 and with the input buffer. Cause not found. It is inside the DNL limit.

DCO code path
-------------

15. **Near and line groups never took the code.** ``take`` rose about 540 ps after the fall of ``ring_in``, with only 230 ps of the clock's high phase left, so those clock cells gave a runt. Cause: the synchroniser was first clocked on the rise of ``ring_in``. Fix: synchroniser on the fall of ``ring_in``, and ``take`` latched in the rising-input clock cell.
16. **Cells 0 and 1 settled up to 74 ps after the edge had reached them at ss_hot.** Cause: the faster fine stage, and window bounds measured at F = 256 while carries start from F = 511. Fix: cells 0 and 1 take their code two tap buffers after ``ring_in`` instead of three.
17. **Fine bits acted one traversal late and disturbed the traversal they hit by up to 60 ps.** The varactors follow their control more than 200 ps after the fine flop switches. Partly fixed: an ungated clock on ``ring_in`` with ``take`` gating the data (``dco_hold_flop``). A carry into band 30 still runs one traversal at the new coarse and the old fine code.
18. **Fine bits missed a load whose edge landed 20 ps before the sampling edge.** A late ``take`` still reached the gated coarse clocks but not the fine flops, which take their bits first. Fix: two more synchroniser stages, four flops in all, for a latency of 3.5 to 4.5 periods.

DCO bench
---------

19. **Band periods timed over one period with trtol = 1, about 1.2 % of a period.** Fix: fine steps timed as a, b, a pairs with at least 50 time steps a period, checked once against a 0.25 ps fixed-step run (0.09 ps apart on a -1.4 ps step) on the earlier fine stage. The present schedule is that of entry 32.
20. **Fine sweep stuck at its first code.** In the fine sweep the DCO kept the code it had at the start for the whole transient, while every band run took its codes. Cause: the ``load`` driver's alter vector held about 470 numbers, and ngspice dropped it with the line "alter: too many args", which no failure rule caught, so ``load`` never rose and no word was taken. Fix: transients of at most 30 codes, ``deck.py`` refuses an alter vector of over 400 numbers, and the failure rule includes that line.
21. **A new DCO port broke the benches mid-run.** The ``load`` port and new leaf cells arrived while benches ran, and ngspice stopped on an unknown subcircuit. Fix: the benches map the dco and replica ports by name from the ``.subckt`` line (``deck.subckt_ports``), and the configuration lists every leaf cell.

Calibration
-----------

22. **Start delay does not cancel in the two passes.** With mismatch at tt, the boundary below still rises by 3.9 ps at X = boundary code + 4. Cause: the arbiter judges the first fb edge after a start, so the delay from enable to the first ring edge, which depends on the code, adds into the race. Not fixed: judging a difference of two fb edges, or comparing at two ratios, would remove it.
23. **One X for every boundary leaves large drops.** The two boundary codes of band 27 differ by 43 codes, which gives a 30 ps drop at the other. Not fixed.
24. **Ring periods scatter 1 to 5 ps from cycle to cycle at a fiftieth of a period as time step.** The judged fb lead scatters 5 to 10 ps between neighbouring codes, so X is known to about 4 codes either way. Not fixed.
25. **Mismatch drawn in netlist order.** Decks with the replica's drivers ahead of the main path drew another mismatch for the main ring (up to 5 ps apart). Fix: the main path comes first in every deck.

Closed loop
-----------

26. **Settling run too slow with the transistor TDC.** About 600 points a reference cycle at 20 ms each, so 300 cycles would take an hour. Fix: a behavioural TDC in the settling run, its step and offset fitted by a short transistor run so that the offset stays in the error. The ten-cycle run keeps the transistor TDC.
27. **Cycle slips shifted the fb-interval periods.** Fix: each cycle's period is taken from the fb edge nearest REF.
28. **Start error -200 ps instead of -300 ps.** The stand-in ring started before it had taken its start code. Fix: enable 1 ns after the code is taken.
29. **The ten transistor cycles did not finish in 60 minutes.** Calibration took 16.6 CPU minutes and the transistor run about 40 at tt. Not fixed: the loop stays out of CI.
30. **Ring-level fine steps scatter.** In the CI run the steps of one pair timed a, b, a ranged from -0.5 to 2.9 ps at tt, where the one-cell bench gives 0.3 to 1.2 ps, and at ss_hot the segment steps 287 to 352 of band 30 read rises of 11 to 31 ps. Likely causes, not verified: the load synchroniser's flops switch on ring_in inside the timing windows, because load falls in the middle of a dwell and the next load edge comes before a window ends; and in band 30 at ss_hot the segment bits are taken a traversal late or in part. Found and fixed in entries 32 and 33.

DCO code path and bench, second pass
------------------------------------

31. **Duty 58.9 % at ff_cold in the CI run.** The duty window opened five periods of the new code after the load edge, but the load latency counts periods of the old code. After the change from band 15 to band 26 the window held the transitional period (2244 ps, 59 % high). Fix: each code is timed from the fall of its own ``take`` pulse to the rise of the next one, after one settling period, and the bench fails unless every load gives exactly one ``take``. A scratch run at ff_cold then gave 50.5 % at 800 MHz.
32. **Fine steps scattered from -0.5 to 2.9 ps at tt.** Two causes. Every ``take`` lengthens one ring period by about 4.5 ps at tt, because the gated clocks and 54 flops switch on ``ring_in``, and windows placed from estimates caught that period for some codes and not for others. And at 50 time steps a period the period of one code scattered by about 0.5 ps from cycle to cycle, and by 2 ps with trtol = 7. Fix: the ``take``-aligned windows of entry 31, and at least 150 time steps a period in the fine transients, which cost about 15 % more time. In a scratch run at tt the step 255 to 256 of band 28 then read 1.63 and 1.61 ps in two pairs of one transient, and the period of one code held within 0.1 ps from cycle to cycle. The lengthened period recurs once a reference cycle in the loop and is a source of reference spur.
33. **Band 30 at ss_hot lost fine words.** Segment 8 was not taken at F = 288 and segment 10 at F = 352, and above F = 416 no word was taken. Cause: the master of ``dco_hold_flop`` was open for only about 170 ps at a 1050 ps period, because ``ring_in`` is high for 478 ps there and the code clock spent the rest in its 1.5 um NAND (driving about 30 fF) and its 6 um series pull-up, and the master shared charge with the floating hold node. Tried: a hold gate three times as wide (partly better), a master gate twice as wide (the clock pulse then reached only 0.58 V, worse), the clock from a tap copy of ``ring_in`` (lost words above F = 447). Fix: one code clock for the synchroniser and the fine flops, with a 3 um NAND and 12 um series pull-up, so ``ring_in`` carries the same gate width as before, and a buffered hold node in ``dco_hold_flop``. The master window is then 300 to 420 ps, and every step of band 30 up to F = 511 has the right sign at ss_hot (scratch run).
34. **Output tap too strongly skewed.** ``dco_out_tap``, which lengthens the high phase at ``tap`` and ``out``, was first drawn with a 0.55 um pull-up and a 0.6 um pull-down and added about 70 ps of high time at tt and 95 ps at ss_hot (58.7 % at the spine at 800 MHz, ss_hot), where 20 ps was aimed at. The input edges from the ring are slow, so the skew follows the inverter thresholds more than the drive. Fix: 0.75 um pull-up and 0.85 um pull-down, which gave 51.7 to 53.5 % at the spine at 400 and 800 MHz and 46.6 to 48.3 % at ``tap`` in band 30 in scratch runs at the three corners.
35. **Band 29 low phase under 45 % at ff_cold.** Bench ``dco_glitch`` read 44.82 % at ff_cold for the low phase of band 29 at the spine after a borrow or a step down from band 30, because band duty alternated by 3 to 4 % with the parity of the turning cell ((29, 511) was 55.1 % high at the spine at ff_cold). Cause: the odd cell's turning branch, built with the even cell's devices, rose in 109 ps and fell in 33 ps at ff_cold against 75 and 47 ps in the even cell, and the turning branch's rise sets the high phase of a band that turns at an odd cell and the low phase of one that turns at an even cell. Fix: in ``dco_coarse_cell_odd`` a 3.2 um turning pull-up (select 8 um) and a 0.9 um pull-down (select 2.2 um), within 5 ps of the even cell at ff_cold, and output taps of a 0.68 um pull-up and a 0.76 um pull-down to lift the carry into band 30. ``min_pulse_pct`` then read 47.27, 46.68 and 46.44 % at ss_hot, tt and ff_cold (schematic, scratch runs gfix_ss3, gfix_tt3, gfix_ff3). The tap sizes of entry 34 were replaced by these.
36. **A bench named an uncommitted script.** The configuration's tdc entry was committed pointing at ``scripts/tdc_bench.py`` while the script itself was not, so the clean-clone CI run failed rows tdc_lsb and tdc_dnl that had been met. Fix: the script, its measurement and its tests were committed together; CI on a clean clone is the check.
37. **Benches killed for memory in CI.** With three decks a bench at once, dco and dco_glitch at three corners and the other benches ran about 24 ngspice processes together, the band decks of dco using up to 1.5 GB each, and the kernel killed a band deck at each corner (ngspice exit -9), so every dco row gave no value. Fix: both benches run one deck at a time again.
38. **Ratio change 8 to 9 left the phase saturated.** In bench ``logic`` the code interpolated for N = 9 from the cold-start codes was 0.77 % slow, and the frequency-locked step pulled once a side by four steps of drift, which was too little, so the TDC stayed saturated until the 160-cycle timeout sent the logic back to band search. Fix: when the phase stays saturated on one side for six cycles, ``freq_lock`` moves its estimate to the pulled code and pulls again from there. ``freq_lock_tb`` holds the case, and the old RTL fails it.
39. **A take pulse counted in the next code's window.** After the dco bench was packed into few transients, its load edges were spaced 4.3 old periods apart, but the synchroniser's flop and gate delays add to its four falls, so at tt a take pulse ended 1 ps after the next load edge and the bench stopped on the count of take pulses. Fix: a code's span opens two old periods after its own load edge, and the synchroniser model in the bench's tests carries the take delay and setup time.
40. **Fine steps read too large in band 30 at ss_hot.** Fine decks sorted by period put a band-30 pair right after a band-29 code, and a code timed after a change of band reads long, so band-30 steps read 1.86 to 2.33 ps where band 30 alone gave 0.90 to 1.35 ps. Fix: one fine transient a band, and band decks in code order, each led by an untimed code.
41. **Band periods read long at 50 steps a period.** At 50 steps a period the band periods read 1.2 to 2.4 ps long against 5 ps steps, and the first code of a deck, timed straight from start-up, read 0.3 to 0.7 ps long (f_max at ff_cold 0.107 % low). Fix: every band deck has a lead code, and the band decks run at 150 steps a period.
42. **Widening the turning pull-up of both coarse cells broke the code path of cells 0 and 1.** A first try widened the turning branch of the even and the odd cell alike. Duty evened out, but band 30 ran 21 ps faster at ff_cold and the low phase of ``ring_in`` in band 30 shortened by about 40 ps, while the window of cells 0 and 1 closes when ``line_in`` rises in band 30. The select of cell 0 then settled only 5 ps before that edge at ff_cold (a 44.80 % pulse at the tap on a step down), and at tt it was not taken at all in a step down from band 30, which stopped the bench. Fix: the even cell and band 30's timing are left alone and only the odd cell is changed.
43. **The loop bench stopped after calibration** with "band 26 lacks F = 0 or F = 511". The calibration now times the band below the operating band at F = 511 only, but the loop bench's band law needs both ends of every band it may reach. Fix: the loop's fit run times the missing ends, and the settling run fails when it leaves the law.
44. **The loop's fit read each code too early.** It read from three periods after the code change, but the DCO takes a code three to four cycles after its load edge, so each reading held one period of the code before: (26, 0) read 1575 ps against about 1682 ps, and the fine step 0.460 ps against 0.633 ps. Fix: each code is read from six cycles after its load edge, with a dwell of 13 periods.
45. **The transistor cycles of the loop start off lock.** Not fixed. In the tt run fb came 260.8 ps early where 75.8 ps late was planned, because the DCO of the transistor loop deck runs 12.6 to 14.0 ps (about 28 fine codes) faster than the fit deck's at the same code in every cycle, and the TDC saturated from the second cycle. Device bypass, the load pin and the mapping of pass pins and fine segments from the logic were ruled out by runs. Cause: the solver's step. The fit deck ran at a largest step of 25 ps and held it at nearly every point, while the loop deck's truncation control took steps of 4 to 21 ps, and at 25 ps the trapezoidal rule lengthened the ring's period by about 15 ps (short decks at (27, 483) at tt: 1242.8 ps at 25 ps, 1227.9 ps at 10 ps, 1225.6 ps at 5 ps, and 1228.3 ps for the loop deck). Fix: every transistor deck of the loop bench runs at a largest step of 10 ps with one set of tolerances, and the band law comes from the bench's own decks; the transistor cycles at tt then started 80.7 ps late against 78.6 ps planned (run resume2_tt, outside signoff).
46. **Calibration staircase "code has not settled" at tt.** One window of the staircase read 2374 to 2422 ps, because the period runs' time step was a fiftieth of the period, 48 ps at 2.4 ns, too coarse for the edges of the slow bands. Fix: the period runs' step is capped at 25 ps.
47. **Period rise at boundaries that are not calibrated.** One X serves every boundary, but only the two boundaries next to the operating band are calibrated, and with G = 4 the boundaries with K even needed more X the lower they lay (-4.6, -2.7, -0.5 and +3.1 ps at K = 26, 24, 22 and 20 at tt, on the coarse cells before the odd cell was matched). The earlier staircase timed X at four bands and interpolated the rest, so it never saw K = 20. Fix: every boundary in use is timed at both codes, and G is 20. Not fixed for mismatch: sample 3 at tt rises by 1.66 ps at K = 24, where its X came out 11 codes below the run without mismatch.
48. **The calibration race is not straight in F.** At codes with F below 511 the first period after a start is 10 to 17 ps longer than the later ones, and not at F = 511, and the race jumps by about 25 ps at the 255 to 256 segment carry. Worked round by a third race at the code where the periods meet, which changes only the number of comparisons. The cause is not found.
49. **Calibration decks of 3 GB.** The comparisons deck holds 2.96 GB after parsing alone; saving two vectors did not move the peak and removing its 100 code drivers saved 0.13 GB, so the size is the kit's device models of two DCOs. Not fixed; CI runs sign-off on six cores so that six such decks fit in memory.
50. **A row taken out of the pending list on half its samples.** On the matched coarse cells, scratch runs of dco_cal at tt fell at every boundary without mismatch and in samples 2 and 3, so row monotonic_mismatch was taken out of ``signoff/pending`` before samples 1 and 4 to 6 had run. In the CI run at commit 906fa7c sample 1 rose by 3.85 ps at K = 23 and sample 5 by 0.96 ps at K = 20, and the verdict was SIGNOFF FAIL. Fix: the row is listed again with those figures; a row leaves the list only after every corner and sample it judges has met it.
51. **The guard register is narrower than the guard the rings need.** ``registers.sv`` holds G in 4 bits with a reset value of 4, and ``cal_sequencer.sv`` adds it to the boundary code, while bench dco_cal needs G = 20 on the schematic at tt, ss_hot and ff_cold (CI run at commit 906fa7c) and G = 28 for five mismatch samples at tt (scratch run g28). Fixed: G is 6 bits with a reset value of 28, and the near guard of entry 52 has its own 6 bits in the same register.
52. **A guard of 28 codes ran the TDC to full scale at every crossing.** With G = 28 in the logic's reset values, bench ``logic`` (local runs of ``scripts/logic_bench.py cases``, model at tt) missed case ``crossings_k30``: with H = 8 the loop borrowed and carried 5 times each across the boundary below band 30 at N = 16 and reached 16 TDC steps, and with H = 36 one borrow reached 16 steps and lost lock. Cause: a crossing lands up to its guard faster or slower than the loop ran, the phase moves by N times that change every cycle, and two cycles pass before the code answers, so a step of about 10 codes already filled the TDC's 16 steps (G = 12 reached 16 steps, G = 8 reached 10). With H under the guard, the loop walked back below X - H and borrowed again. Fix: the two boundaries of the calibrated band take their own codes plus a near guard (12 first, 8 since entry 53), only the others take the common X with G = 28; H resets to 36; and the first pair of samples after a crossing steps the code by its drift times the FLL gain. Every logic case then passes, the band-end cases with a largest error of 6 steps at a near guard of 12 and 8 and 7 steps at 8. The band-end case drifts by 5 % at both ends, where band 30 drifted by 3 %, because the drift must carry the code below X - H = X - 36 to cross.
53. **An own code 42 codes under its boundary.** With each calibrated boundary's own code taken as the mean of its passes plus 12, bench dco_cal (scratch run g4, schematic) rose by 17.07 ps at K = 27 in mismatch sample 1 at tt. Its passes at that boundary were 139 and 236, 97 codes apart, and their mean 188, where the periods put the boundary near 230. Cause: the mean cancels an offset between the main ring and the replica only where it is the same in both bands, and in this sample the replica's band 28 ran about 35 ps a period ahead of the main's while its band 27 matched (leads of 172 ps at code 233 in the first pass). Fix: the own code is the larger pass plus a near guard of 8. On the g4 runs that rule would have left every calibrated boundary of tt, ss_hot, ff_cold and samples 1 to 4 at or above the boundary the periods give, by 7 codes or more with the guard; the rule and the guard were chosen on those same runs, so they are not held out.
54. **Scratch glitch decks gave other figures than signoff.** Decks run outside signoff read the top carry's spine pulse as 46.82 % against 47.06 % in the CI run and spent 40 to 60 s parsing. Cause: signoff's start-up file (``ngbehavior=hsa``, ``ng_nomodcheck``, ``numdgt=10``) was not read. Fix: scratch decks are run with ``SPICE_USERINIT_DIR`` set to signoff's spice folder, after which they repeat the CI figures.
55. **``glitch_minutes`` was elapsed time.** The glitch bench printed wall minutes under a CPU heading, so runs that shared the machine read long. Fix: the CPU time of the finished ngspice runs, as ``dco_minutes`` gives it.
56. **The loop's transistor run ended before its last fb had a DCO edge after it.** The bench stopped with "DCO edges do not span the fb edges", because the run ended 1 ns after the last REF edge and a late fb came after the last DCO edge. Fix: the run goes on two DCO periods longer.
57. **Transistor cycles started 3.45 TDC steps early, so no correction could be judged.** REF was placed by its driver's input edge, while the error is read at its crossing, 112 ps later at tt. Fix: REF is placed earlier by the delay the TDC fit measures, and a start more than three steps from its plan fails the bench.
58. **The loop's fit at ff_cold took a start-up edge for its first fb.** fb starts just under half the supply and settles high within 0.2 ns. Fix: fb edges before the enable are ignored.
59. **The settling run at ff_cold never pulls in.** From a start 99 codes off the phase slips whole reference periods with the TDC saturated, so the PI path gains almost nothing, and after 600 cycles the code was still slipping at F = 322 (runs loop2ff and ff_rest, outside CI). Not fixed: the co-simulated loop logic has no frequency-locked step for a saturated pull-in, and the start rule of review row R21 puts the start that far off.
60. **Calibration periods read long.** calibrate.py times its period runs at a fiftieth of the period, at most 25 ps, where the loop bench found a 15 ps long period at 25 ps against 10 ps at tt. Both codes of a boundary pair are timed at the same step, so the boundary changes move much less than the periods, but the shift of X has not been measured. Not fixed.
61. **The register port of the loop deck stayed in reset.** The first loop deck with ``vertile_logic`` put the release of ``rst`` and the first register word at the same time in the ``d_source`` file, and ngspice refused the whole file ("Time values in first column have to increase monotonically") and held every port bit at its first value. Fix: ``rst`` falls a quarter of a setup period after the last reset edge, and a unit test checks that the file's times rise.
62. **XSPICE sets trtol to 1 in the loop deck alone.** A deck with 'A' devices runs with trtol = 1, so the loop deck took about a sixth more steps than its fits and ran its ring about 3 ps a period faster (first fb 47 ps earlier over 16 periods in short decks at tt), which put the start 80 ps (2.9 TDC steps) later than planned in run loop_tt2. Fix: ``set xtrtol=7`` in every deck of the bench, so the loop deck and its fits share one step control.
63. **The start from the band above ran 17 ps a period fast where 5 ps was planned.** The bench placed the start on its position scale, 10 codes from the lock, from a law straight between the fine ends of band 28, but the fine law of band 28 is far from straight and the boundary drops by about 9 ps, so (28, 214) ran 17 ps a period faster than the lock (run loop_tt2, tt). The first frequency-locked step then crossed the boundary and overshot by the drop, the TDC saturated for two cycles, and the frequency-locked step pulled and stepped for 17 cycles before it settled, so 18 cycles were too few. Not fixed in the start rule: the run is 24 cycles long. At 800 MHz at tt no code of band 28 above the borrow threshold lies nearer the lock.
64. **The frequency-locked step handed over 12.7 codes slow.** In runs loop_tt4 (16 cycles) and loop_tt5 (20 cycles) at tt, the first step crossed from (28, 214) to (27, 456), 12.7 codes under the lock at (27, 468.7), and the next pair drifted by only 25 ps, so the step settled and the loop tracked from there. The PI then held the phase at 342 ps from cycle 14 on, because its integral path moves about 0.2 codes a cycle. Cause: the ring takes a new code about 4.3 ns after the edge that loads the code register, so the pair of the first and second edges after a change still ran about four of its sixteen periods at the old code, which ran the other way (25 ps against 103 ps for the new code alone). The model took a word at once and could not show it. Fix: ``freq_lock`` steps on the pair of the second and third edges after a change, a load keeps its first pair at the third edge, and ``dco_model`` takes a word 4300 ps after it changes (``code_take_ps``, read off run loop_tt4). ``freq_lock_tb`` checks that no step falls on the third edge after a step.
65. **A pull acted on the phase's way back.** In scratch runs of the warm start on the model, the first step left the phase saturated for one or two samples while the new code brought it back, and the pull on the first saturated sample moved the code 11 codes away from the frequency just measured, so the phase ran out again and acquisition took about 25 cycles. Fix: a pull waits for three samples in a row saturated on one side, the last of them taken under the code in force. ``freq_lock_tb`` holds a phase coming back through two saturated samples that must not be pulled.
66. **The warm start in bench logic still tracks 8 TDC steps off after 20 cycles.** Case ``warm_start_crossing`` starts the model as the transistor loop bench does, 3 codes above the borrow threshold of band 28 at N = 16, 16 ps a period fast. The first step crosses into band 27 and lands 7 codes slow, the phase stays saturated for five samples, and after the pull and one more step the loop tracks with the phase at 8 to 6 steps over cycles 20 to 24. Not fixed: the case is a listed miss of the bench.
67. **The phase stayed at 110 ps after the handover.** In run loop_tt6 at tt the frequency-locked step left (27, 467) within 0.7 ps a period of the target at cycle 9 and the phase at about 115 ps, and from the handover at cycle 13 the PI moved the code to (27, 469), which changed the period by less than 0.3 ps, so the error was still 111.3 ps at cycle 20. Cause: at the tracking gains the integral pole lies about 20 cycles out, and the proportional step of about 2.4 codes fell on a flat span of the fine law (at 50 time steps a period one code's period scatters by about 0.5 ps, entry 32). Fix: ``loop_logic`` steps the code by the first error after the handover times the FLL gain for exactly one cycle, holds the filter's error at zero while that pulse acts, and runs the filter in gear (alpha twice, beta four times) for 16 cycles. From the same start, scratch runs loop_tt8 and loop_tt10 then ended at 39.3 ps.
68. **Lock on a ring twice too fast.** With the handover pulse, ``vertile_logic_tb`` missed its twice-fast ring case: the frequency-locked step settled on the harmonic, the pulse held the phase in range from the handover, and the lock count of 32 cycles was met on the same edge on which the fb count window found 64 edges, so the flag rose as the logic went to band search. Fix: the lock flag rises only after one fb count window has passed, and the case passes through band search again.
69. **The loop at ff_cold never left acquisition.** In scratch run loop_ff9 the bench took N = 11, whose lock (21, 290.6) its band ends put 18 codes from a boundary, but with the calibration's own codes the start (20, 507) lay 29.6 codes away and ran 19.8 ps a period slow, 218 ps a reference cycle. The first frequency-locked step came on the fourth edge, when the phase was already 482 ps late and past the TDC's 365 ps, and landed 2.4 ps a period fast, so the phase came back by only 27 ps a cycle and stayed saturated for five samples. The held pull then stepped the code 17 codes faster, the wrong way, and the acquisition was still stepping at cycle 20 (404.8 ps over the last 5 cycles). Not fixed. The ratio choice measures distance in codes on the position scale, which leaves out the boundary's drop, and a start must also keep N times its period offset well inside the TDC range until the first step acts.
70. **Holes at boundaries served by the common X.** In the CI run at commit 4105410 the two calibrated boundaries of band 29 at ss_hot came out 57 codes apart (passes 267 and 265 above, 210 and 208 below), so the common X of 294 dropped the period by 57 ps at K = 26, and with H = 36 the slowest code held above that boundary, (27, 258), still ran 33 ps faster than (26, 511). A target period in that span has no code, and a z-domain run of the carry and borrow rules at N = 11 crossed 22 times in 100 cycles. Cause: the boundary into band 30 needs about 40 codes more than any other boundary at ss_hot, and it set X for all of them. Fix: where band 29 has a calibrated boundary below it, the boundary into band 30 keeps its own code and stays out of the common X, and H is 80 codes, sized from the largest X - ideal code of any boundary in that run's corners and samples (about 50). Scratch runs cal_tt and cal_ss_hot (schematic, G = 28) then gave X = 267 and 237 and ``hole_max_ps`` of -31.1 and -36.0 ps, and logic case ``ss_hot_hole_k26`` locks inside the former hole with no band change over its last 64 cycles.
71. **The band-end case needed more drift with H = 80.** Case ``crossings_k30`` of bench logic drifted its model ring by 5 % to push the code below X - H and back. With H = 80 that drift no longer crossed, and the case is driven by 8 %. The case still checks one borrow and one carry with the largest error in range.
72. **The odd boundaries at ss_hot rose within their own error.** After failure 70 the common X at ss_hot comes from the even boundary below band 29 alone, while the odd boundaries need about 10 to 20 codes more (scratch run cal_ss_hot, X = 237, G = 28): the worst, K = 23, changed the period by -1.09 ps with a standard error of 0.78 ps, which is +1.25 ps once three standard errors are added as row monotonic now reads. Fix: G = 40, which covers that parity difference with about 20 codes to spare and, with the spread of the mismatch samples, still stays under H.
73. **A borrow across cell 7 ran 101 ps long at ff_cold.** Bench ``dco_glitch`` (run r33_base_ff, commit 797c460) read ``period_error_borrow_ps`` 101.3 in the borrow from (23, 261) to (22, 511), and 97.5 ps in the step down of the same band, and 32.0 ps at tt in band 20. Cause: the far clock let the select of cell 7 cross half the supply 15 ps before the traversal reached ``fwd7``, and a code flop needs about 220 ps to swing 18 to 25 um of select gates, so the traversal met a half-switched cell. Fix: ``dco_select_flop`` with twice the output drive for the selects of cells 2 to 29, and a 4 um opening pull-up in ``dco_gated_clock_rise``, which crosses 48 ps earlier. In a scratch probe at ff_cold the traversal then ran 15 ps long instead of 98, and at tt the borrow error fell to 10.5 ps (run r33_sel_tt).
74. **A faster select in cell 0 lowered the shortest pulse.** The first try gave every code flop twice the output drive (run r33_flop_tt). The borrow error at tt fell from 32.0 to 15.6 ps, but ``min_pulse_pct`` fell from 46.685 to 46.527 %, because the faster select of cell 0 shortened the first traversal of the carry into band 30. Fix: cells 0 and 1 and the load synchronisers keep ``dco_code_flop``.
75. **The carry into band 30 runs its first traversal 23 ps short.** Not fixed. Eight segments that turn on while ``tune`` is high draw their channel charge from ``tune`` and pull it from 1.76 to 1.32 V, and the first inverter of the fine stage cannot restore it before ``ring_out`` rises (1.48 against 1.71 V in steady state, scratch probe carry_top at tt). A stronger inverter cuts the fine range as much as the kick, and a pull-up pair on ``tune`` adds 73 ps to the period (section 6 of the DCO datasheet). ``period_error_carry_ps`` stays at 21.8 ps at tt.
76. **The fine bits of a borrow settle before the falling traversal has left the fine stage.** Not fixed. The fine flops cross half the supply 339 ps after the fall of ``ring_in`` at tt, while ``line_in`` falls up to 345 ps after it when the old fine code is low, so ``select_margin_ps`` reads -15.9 ps and ``split_traversals_max`` 1. A later fine clock would delay the kick of entry 75 by as much and shorten the first traversal of the carry by about 7.5 ps for every 30 ps.
77. **An own code under its boundary in mismatch sample 5.** In the CI run at commit 3f0aec6, the first with every calibration transient at 10 ps, sample 5 at tt changed the period by +2.67 ps at K = 27 and +0.46 ps at K = 26, both at their own codes, so ``period_rise_ps`` read +3.03 ps and row monotonic_mismatch failed. Both passes of both boundaries ended low (224 and 216 above the band, 234 and 224 below), and the larger pass plus the near guard of 8 lay 4.8 and 0.8 codes under the boundary. Over the corners and six samples of that run the boundary lay from 32 codes under to 12.8 codes over the larger pass. Fix: a near guard of 20 codes in ``calibrate.py`` and at reset in ``registers.sv``. A rerun of sample 5 alone, outside signoff with its header and netlist (scratch run s5, which repeated every pass of the CI run), gave -3.66 ps at K = 27 with three standard errors, and bench logic still passes its crossing cases (largest errors of 9 and 5 TDC steps). The guard was chosen on the run that showed the miss, so it is not held out.
78. **At 200 steps a period the loop started 250 codes from lock.** In scratch run loop200 (tt, schematic) every period came out about 1 % shorter than at 50 steps, and the lock of N = 8 moved from (20, 256.6) to (20, 186.9), under the landing code of the boundary below band 20. No start from the band below lay on the lock's far side, so the start rule took (21, 176) in the band above, 148.6 ps a period fast, and the run slipped whole periods (3642.8 ps over the last 5 cycles). Fix: the bench fails a fitted start whose drift would carry the phase past 16 TDC steps by the fourth fb edge, before its loop deck. The start rule itself is not changed.
79. **The ratio choice misjudged the start drift at ss_hot.** In the CI run at commit 3f0aec6 the band-end estimate put every ratio's drift at 316 ps or more and took N = 14, whose fitted start (29, 146) then drifted -409.9 ps a reference cycle against 186.1 ps allowed, so the bench failed before its loop deck. Cause: the estimate takes each band's fine law as straight between its ends, and with H = 80 the starts from the band above sit far down that law. Not fixed.
80. **The loop fit at ff_cold stopped on its band law.** In the same CI run the loop bench at ff_cold (N = 11) stopped with 'band 20 does not speed up with rising F' after its fit run, so the row has no value there. The fit had timed the start (20, 507), 4 codes under (20, 511), where at about 0.35 ps a code the two periods differ by less than the solver's grid moves a period at a 25 ps step, so the two most likely read in the wrong order. The fit data of that run were not kept, so this cause is inferred, not shown. Fix: a fit code within 8 codes of its band's end is left out of the band law. Scratch run L_ff_cold timed the same start and passed its fit.
81. **The start rule compared code positions, not periods.** In the CI run at commit 207fdea, with the near guard at 20 codes, the loop bench at tt took N = 10, and its fitted start (22, 507) drifted 294.6 ps a reference cycle against 159.6 ps allowed, so the bench failed before its loop deck and rows lock_typical and power, met at commit 3f0aec6, had no value (SIGNOFF FAIL, 114.7 minutes of wall time). Cause: the rule placed the lock and the start on the position scale, which joins (K + 1, X) one code above (K, 511) and so leaves out the boundary's change, about 12 ps with a near guard of 20 codes. A target in the span under X that band K + 1 holds through its hysteresis had no start from the band below (the case of failure 78), and for a target between (K, 511) and (K + 1, X - H) the start from the band above ran slower than the target while it was taken as fast. Fix: each start is judged by its period against the target, from the band below where the target lies past (K, 511) and over the borrow threshold of band K + 1, from the band above where it lies past (K + 1, X - H) and inside band K, and the start nearest the target in period is taken. The ratio choice uses the same rule. Scratch runs L_tt, L_ss_hot and L_ff_cold (schematic, 20 cycles) then took N = 8, 11 and 11. At ss_hot the start (27, 161) borrowed into band 26 and the loop ended at 63.0 ps. At ff_cold the band-end estimate put the drift of N = 11 at 100.8 ps, but the fitted start (20, 507) drifted 234.7 ps, over the 141.4 ps allowed, and the bench failed before its loop deck.
82. **At tt the loop had not settled after 20 cycles.** In scratch run L_tt (N = 8) the start (19, 506) carried on the first frequency-locked step and landed at (20, 276), 19 codes over the lock at (20, 257), because the landing of a calibrated boundary carries the near guard of 20 codes and so runs about 11 ps a period fast. The phase went to -281 ps before the handover, the handover pulse then moved it to +169 ps, and at cycle 20 it was still at 53 ps and falling, so ``final_error_ps`` read 169.4 ps against the 100 ps of row lock_typical. Fix: the run lasts 30 reference cycles, so that the last five follow the settling. Scratch run L2_tt (tt, same start) then read 41.9 ps over cycles 26 to 30, with the phase within 42 ps from cycle 21 and one crossing, in 58.6 CPU minutes for the whole bench. The landing error itself is the drop of the near guard (stretch row boundary_drop) and is not fixed.
83. **The loop runs could not finish inside CI's time.** The configuration was first reordered to start the loop bench ahead of the block benches, but in the CI run at commit 0b467fd the first six runs were dco and dco_glitch again. A test configuration of twelve benches that only wait showed why: signoff starts runs in the order of the rows that read them, not of the benches, and the loop rows come after every block row of the locked limits file. With six runs at once (``.ci/run``, for the memory of the calibration decks) the loop runs start when about 377 CPU minutes of block benches have been handed out, about 61 minutes in (CI run at commit 207fdea). A loop bench at tt took 52.0 CPU minutes at 20 cycles (scratch run L_tt), about 60 at 30, and under CI's load about a fifth more, so the run would end past the 120 minutes at which CI stops. That CI run was stopped after 7 minutes. Not fixed: the block benches' minutes must come down to their budgets (design review R34), dco_cal first, with 240.7 CPU minutes against 90. The bench order of the configuration is back as it was.
84. **At ff_cold the band-end estimate of a start from below ran 12 ps a period short.** In scratch runs L_ff_cold and L2_ff_cold the ratio choice took N = 11 with the start (20, 507) from the band below, at 100.8 ps a reference cycle, but the fit run timed (20, 511) at 1837.5 ps, about 12 ps longer than the calibration's band run, so the fitted drift was 234.7 ps against 141.4 ps allowed. In the same fit (20, 507) read 1833.7 ps, 3.9 ps faster than (20, 511), the reversal that failure 80 inferred. The calibration's decks run at the solver's default tolerances and the loop bench's own decks at abstol 1e-10, vntol 1e-5 and chgtol 1e-13, both at a 25 ps largest step; that this difference moves the period by 12 ps at ff_cold is likely but not shown. Not fixed. The loop bench's tolerances in the calibration's decks moved no staircase period at tt by more than 0.1 ps (scratch run cal_tol against cal_c10) and met row monotonic at ss_hot (cal_tolc, -13.98 ps), but mismatch sample 5, rerun outside signoff with them (scratch run s5b), stopped on its race times ('the moving band's fb edge does not come earlier as F rises'), so they were not taken. A second attempt gave the loop bench's own calibration decks (band ends, lower bands, middle codes and comparisons) the loop bench's tolerances, which dco_cal and its mismatch samples do not use (scratch run P_ff at ff_cold): the ratio choice then took N = 15 with the start (24, 508) from the band below at an estimated 119.9 ps a reference cycle, and the fit timed it at 170.7 ps, still over the 141.4 ps allowed. The gap between estimate and fit fell from about 12 to about 3.4 ps a period, so the tolerances explain most of it but not all; the rest, a period read over the first periods from rest against one read after many periods in the fit, is not measured. Not taken, because it did not bring ff_cold to a loop deck and would have changed the tt run that lock_typical reads.
85. **CI did not finish inside its 7200 s.** The CI run of the project at commit 04f338f, whose loop at tt runs 30 cycles, was stopped at CI's time limit, as failure 83 foresaw. Cause: six single-deck runs at once used six of the eight cores, so the block benches took about 61 minutes before the loop runs could start, and the loop bench at tt then ran its stages one after another for about 59 minutes. Fix: a run may hold a second deck where the two need nothing of each other, which takes one of the two cores that six runs leave free: the period runs of the calibration (dco_cal and the loop bench) share their codes between two decks, dco and dco_glitch run two decks at once, and the loop bench runs its TDC fit beside its fit run and its power decks and the logic's power beside its loop deck. No deck changes, so no figure moves: dco_cal at tt printed the same figures as before to the last digit (scratch run P_cal against cal_c10) with its staircase in 5.5 instead of 10.0 wall minutes. The comparisons stay in one session a run, because two sessions of both rings would hold about 6 GB and three loop runs with three mismatch samples beside them could run the machine out of memory. CPU minutes do not fall; the budgets of design review R34 are still missed. The CI run at commit 6221a4e then ended SIGNOFF OPEN in 99.0 minutes of wall time: the loop runs started 49 minutes in instead of about 61, the loop at tt ran whole in 49.0 minutes and gave the figures of scratch run L2_tt to the printed digit, and 541.1 CPU minutes were counted, up to a tenth more a bench than with one deck a run, because twelve processes shared eight cores.
86. **The loop at tt ran past its 75-minute time-out in CI.** The CI run at commit 2b963dc, on a clean clone with an empty HOME, ended SIGNOFF FAIL (exit 1) in 111.8 minutes of wall time and 789.9 user CPU minutes: signoff stopped the loop bench at tt after 75 minutes, 16.9 minutes into its loop deck, so rows lock_typical and power had no value. By its files' times the calibration decks of that run took 43.2 minutes, the comparisons deck alone 31.7, where the whole calibration took 19.4 minutes in the CI run at commit 6f7bb42, whose loop at tt ran whole in 68.3 minutes. In the same run the loop at ss_hot took 71.9 minutes and the loop at ff_cold 71.2 minutes before it stopped on its start drift. Cause: the loop rows come first, so the three loop runs share the cores with three dco_cal runs from the start, and their wall times spread widely between CI runs of the same benches (the loop at tt took 53.5 minutes in the later run at commit f8a0059); the time-out lay inside that spread. Fix: the loop bench's time-out is 100 minutes. No deck or figure changes, and the CPU minutes and wall time of CI stay over the architecture's budgets (design review R34).
