.. ---------------------------------------------------------------------------
.. design_review.rst: review findings and what covers them
.. ---------------------------------------------------------------------------

=============================
vertile design review table
=============================

1. Findings on the plan
=======================

Each finding below, made on the plan before design work, is a concrete case that broke the plan, with its fix and the test or run that covers it. Where that test belongs to a part not built yet, the part is named and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - fb high for one DCO period falls before the TDC strobe when the DCO is more than about 8 % fast, so a fast DCO reads as late and band search or loss of lock runs away.
     - High
     - div_tspc holds fb high from terminal count to count N/2, so a lead up to about 10 ns reads full scale early.
     - Bench tdc prints ``full_scale_errors`` for leads of 1, 2, 5 and 10 ns; bench divider prints ``fb_high_min_pct``. Icarus testbench ``vertile_logic_tb`` runs a ring that turns twice as fast while tracking (caught by the fb count, then band search and lock), on behavioural stand-ins. The logic bench around the model: not built yet.
   * - R2
     - Band search from a first-edge race after a restart leaves stored codes 2.5 to 8 % fast, so a ratio change at ff_cold misses 1.5 us.
     - High
     - freq_count counts fb over 32 reference cycles with the DCO running, then a frequency-locked step; the ratio table holds locked or interpolated codes; a new N waits for terminal count.
     - Icarus testbenches ``band_search_tb`` (counted search, retry in the band above) and ``vertile_logic_tb`` (a restart latency 1 ns longer met by the delay select, ratio changes), on behavioural stand-ins. Model row ratio_step at every corner and adjacent pair: not built yet (model).
   * - R3
     - Taking X as the larger of the two passes adds the offset between the counting paths and leaves a hole of 25 to 40 ps at every boundary, where the loop limit-cycles.
     - High
     - X is the mean of the two passes plus a guard G, and the two counting paths are identical.
     - Bench dco_cal prints ``period_rise_ps`` (row monotonic, in CI at tt, ss_hot and ff_cold) and ``drop_max_ps`` (stretch row boundary_drop), timing (K, 511) and (K+1, X) at every boundary in use. In the CI run at commit 906fa7c, with G = 20 on the matched coarse cells, it found X = 258, 287 and 273 at tt, ss_hot and ff_cold with period rises of -4.73, -22.30 and -3.43 ps (row monotonic met on the schematic) and drops of up to 15.7, 52.6 and 15.8 ps (stretch row missed). Bench loop is to lock across a boundary (row band_crossing) and is not in CI yet.
   * - R4
     - A replica ripple counter without reset compared the main's 4th edge with a replica edge of arbitrary count, so X was arbitrary.
     - High
     - The replica has its own div_tspc and retime_flop, reset with the main's before every start.
     - Bench dco_cal runs consecutive comparisons at different X in one transient and prints ``decision_errors`` against the measured periods. Scratch runs at three corners and five mismatch samples with G = 20 gave none (runs cal_samples, cal_corners, cal_manual).
   * - R5
     - A latch on the coarse bits alone lets the fine code change first at a carry, so every crossing kicks the phase the same way.
     - Medium
     - A code latch, where one is used, holds coarse and fine bits together and is clocked from one ring node.
     - Bench dco_glitch includes the carry (K, 511) to (K+1, X) and its borrow. The DCO's code flops take the bits from ring edges in three groups; the fine bits and cells 7 to 29 take opposite edges, so a carry in cells 7 to 29 runs one half period at an intermediate code. Still open.
   * - R6
     - At ss_hot 800 MHz may lie only in the top band, which has no band above it, so calibration fails and crossing is forbidden.
     - High
     - Both the boundary above and the one below the operating band are calibrated, where each exists, and X is the larger result plus G.
     - Bench dco_cal calibrates both boundaries at every corner. Icarus testbench ``cal_sequencer_tb`` has cases at K = 30 and K = 0 with one boundary.
   * - R7
     - With an integer (K, F) state, beta times e rounds to zero for small errors and the loop holds a static error.
     - Medium
     - Eight fractional bits below F in both paths; carries act on the integer part.
     - RTL testbench case with a static one-step error removed by the integral path; rows lock_typical and lock_corners.
   * - R8
     - A coarse step of 50 to 60 ps is below what a gated delay and a return multiplexer give, and a varactor ratio of 1.45 pushes f_max at ss_hot near 600 MHz.
     - High
     - Coarse step budgeted at 65 to 90 ps one way, varactor sized for a ratio of 2 or more, schematic aimed at 1 GHz at ss_hot.
     - One-cell benches varactor (ratio 2.95 at ss_hot) and coarse_step were run before the DCO was assembled. The first coarse cell gave 210 ps one way at ss_hot, over the budget, and was replaced by a cell of two inverting stages a step (102 ps at ss_hot, 78.5 ps at tt). Rows f_max and fine_overlap at every corner.
   * - R9
     - The planned 3 MHz was the crossover, which gives a closed-loop bandwidth near 5.9 MHz, over both bandwidth rows.
     - High
     - Crossover 1.7 MHz, zero 0.28 MHz, 30 ns loop delay: 3.1 MHz closed loop, 62 degrees, 1.16 dB. The proportional path is registered on the rising edge.
     - Model rows bandwidth and peaking at every corner and ratio: not built yet (model).
   * - R10
     - Raising X from 0 in two passes takes about 90 minutes of simulation a run, which breaks the CI time.
     - High
     - The search starts below the expected X and moves both ways, one comparison a reference cycle; other boundaries come from the coarse staircase.
     - The minutes of each bench run are recorded in the README. In the CI run at commit 906fa7c dco_cal took 16.1, 17.4 and 40.9 CPU minutes at tt, ss_hot and ff_cold, and 13.5 to 25.9 a mismatch sample, with 15 to 23 comparisons.
   * - R11
     - The noise terms came from two different loops; with one transfer and the real steps the total reached 16.3 ps.
     - Medium
     - 9-bit fine bank, TDC slice sized for 30 ps at tt, every term from one closed-loop transfer.
     - Noise bench at tt with each term printed: not built yet (noise).
   * - R12
     - Relock with the held code 1 % off at ff_cold drifts out of the TDC range and trips loss of lock.
     - Medium
     - First count trimmed by the restart latency, integral path preset from the first two samples, loss of lock blanked for 32 cycles.
     - Model row relock at every corner, held code 1 % off both ways: not built yet (model).

2. Findings of the second review
================================

A second reading of the plan and the specification, with nothing simulated, gave six more cases. The table gives the state of each in this design.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Band search sets only K, so at cold start the target can lie half a coarse step away; fb then drifts about 1.2 ns a reference cycle against a 0.96 ns TDC span and the frequency-locked step never sees two samples in range.
     - High
     - Extend the count-based search to the upper bits of F with the counter at N = 4, then restart the counter aligned to REF.
     - Icarus testbench ``band_search_tb`` checks the searched codes, the counter ratio of each phase and the aligned restart at N = 16, 8 and 12; ``vertile_logic_tb`` runs a cold start at N = 16 to lock. The model's cold start at every ratio: not built yet, listed in ``signoff/pending``.
   * - S2
     - With a guard G, (K+1, X) is about 5 ps faster than (K, 511); a target in that gap makes the loop alternate between the two codes and the phase moves about 40 ps a cycle.
     - High
     - code_map takes a hysteresis H: F may run H codes below X before it borrows, landing at F + 512 - X. H must exceed the guard of the boundary crossed, or the loop walks back below X - H after a crossing and borrows again; it resets to 80 against a common guard of 40 (R30). The calibrated band's two boundaries take their own codes, the larger pass plus a near guard of 20 (failures 53 and 77), and the first pair of samples after a crossing steps the code by its drift (failure 52). The jitter estimate must include operation at a boundary.
     - RTL testbench case of the hysteresis; ``loop_logic_tb`` and ``test_cosim.py`` cases of the own codes and of the crossing aid; bench ``logic`` band-end cases at K = 0 and K = 30 with the reset guards (largest error 6 TDC steps in local runs). Jitter at a boundary: not built yet (noise), listed.
   * - S3
     - At relock a first count trimmed in whole DCO periods can leave fb 1.25 ns off, past the TDC range, so the integral path gets no preset.
     - Medium
     - Also delay the DCO enable in steps finer than the TDC range, over one DCO period; run relock at every ratio with the worst residue.
     - Icarus testbenches ``standby_tb`` (delay select, trim) and ``vertile_logic_tb`` (relock with the ring 1 % slow and 1 % fast, first sample in range). The enable delay line and the model row relock: not built yet, listed.
   * - S4
     - On a ratio change the new code acts at once but the new N waits for terminal count, so fb lands about 2.2 ns early and stays out of range.
     - High
     - Launch N on the falling REF edge before the code's rising edge; let saturated samples steer by sign; require lock to return in the bench.
     - Icarus testbenches ``ratio_change_tb`` (falling-edge launch, table codes) and ``freq_lock_tb`` (saturated samples steer by sign), and ``vertile_logic_tb`` (lock returns after ratio changes to 15, 9 and 16). Model row ratio_step: not built yet, listed.
   * - S5
     - A carry or borrow that reaches the edge between the coarse line and the fine stage mixes old coarse with new fine delay, giving a half period near 44 % at tt.
     - High
     - Time every code update so that no code-dependent delay lies between the output tap and the travelling edge.
     - Bench dco_glitch sweeps the change instant over the cycle for carries and borrows in both directions. The code flops take each select while its cell rests. The row is missed (39.7 % of the new period at tt), from the top-band change, whose step is 15 % of the period.
   * - S6
     - A calibration comparison at 400 MHz needs 40 ns for the 4th fb but the logic reads the arbiter after 20 ns, sees the cleared state and sets cal_fail.
     - High
     - Read the arbiter only after both 4th fb edges, with a timeout, then stop and reset.
     - Bench dco_cal judges the first retimed fb edges and stops the paths only after both have arrived, because fb at N = 4 is high for two DCO periods and a later edge aliases. Icarus testbench ``cal_sequencer_tb`` runs the sequencer at the band of N = 8, reads no decision before both edges and times out on a dead replica.

3. Findings on the first landing
================================

The first landed design was read as netlists, benches and waveforms of a clean-clone CI run. Each finding below is a concrete case from that reading, with the fix taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - A carry (20, 511) to (21, 197) at tt gives a 1058 ps low pulse (44.0 % of the new 2401 ps period), because the fine bits are taken on the fall of ring_in and pass7 to pass29 on its rise. Each of the 39 code flops also samples the bus on its own, so a bus edge near a capture edge can split the word by a whole cycle.
     - High
     - The logic's code register holds the word and a load edge (REF at the top level) is brought into the ring by four flops on the fall of ring_in; ``take`` then opens every group's clock once, each group placed inside its own window (fine bits on the fall of ring_in with take gating their data, cells 0 and 1 two tap buffers later, cells 2 to 6 on the fall of line_in, cells 7 to 29 on the rise of ring_in), so the whole word is taken in one cycle from a settled bus. There is no separate 50-bit shadow register, and the fine bits do not follow the turning cell's group; the window table from measured delays at ss_hot, tt and ff_cold is in ``doc/dco.rst``.
     - Bench ``dco_glitch`` runs carries and borrows in the top, middle and bottom bands with the load edge swept around the sampling edge and the bus skewed, at spine and tap, and prints ``period_error_carry_ps`` and ``period_error_borrow_ps``. Open: in the top band a carry still runs one traversal at the new coarse code with the old fine code, because the varactors follow their control more than 200 ps after the fine flop, so the period errors across a carry and a borrow reach 61.3 and 46.8 ps at tt, 59.7 and 62.3 ps at ss_hot, 43.3 and 86.6 ps at ff_cold (schematic, scratch runs of bench dco_glitch).
   * - R14
     - Bit 8 has 6.52 um of varactor width at L = 1 um against 6.73 um for bits 0 to 7 at lengths from 0.245 to 1 um, so the code step 255 to 256 raises the period, by 5.3 ps at ss_hot in band 30. The DCO is not monotonic in its fine code.
     - High
     - Fifteen equal thermometer segments of 32 units over five binary bits, decoded in the logic ahead of the code register; the small bits sized from their measured carry steps, bits 0 and 1 as the difference of a device pair.
     - Bench ``fine_stage`` (one cell, in the ring's place at 800 MHz) prints the largest step with its sign over every carry and segment step and fails on a rise: 1.15 ps at ss_hot, 1.19 ps at tt, 1.16 ps at ff_cold, none rising. Bench ``dco`` times the carries of bit 4 into the lowest and bits 3 and 4 into the highest segment and every third segment step, each as a then b, in every band that holds 800 MHz (DCO datasheet, section 5), and prints the largest step with its sign and the largest rise (row fine_step). Met on the schematic after the code clock was sharpened and the dco bench's windows were set by the take pulses (scratch runs of the present bench numerics, run folders vertile.sim.dco and r2ff.sim.dco): largest step 1.87 ps at tt, 1.72 ps at ss_hot and 1.85 ps at ff_cold, with the largest rise 0 ps, 0 ps and 0.10 ps, under the figure's 0.3 ps error. An earlier CI run at ss_hot read rises of 20 to 31 ps at the segment steps 287 to 352 of band 30, where the new word was taken late or in part.
   * - R15
     - Band periods came from one period and fine codes from two, with trtol = 1, whose own error was about 1.2 % of a period, five times the 3 ps limit.
     - Medium
     - Each fine code is timed over one period between its own take pulses, after an untimed lead-in code, at 150 time steps a period with trtol = 1, and the two codes of a pair follow each other in one transient. Duty runs in the fine transients at 150 as well. The band transients take 60 steps in the shortest period of the table, where their truncation error sets most steps, and read periods within 1.2 ps of 150 steps a period (DCO datasheet, section 5).
     - Shown at tt on the present cells with codes (28, 255) and (28, 256) twice in one transient, schematic, scratch runs fixedwork and loose150work: a fixed 0.25 ps step gave steps of 1.641 and 1.564 ps, the bench's schedule at 150 steps a period 1.671 and 1.534 ps (0.03 ps apart), and at 50 steps a period 2.356 and 1.483 ps, which is why the fine pairs run at 150. The measurement's tests include a known 0.5 ps step of each sign.
   * - R16
     - Even and odd TDC slices decide on edges of opposite polarity, so code widths alternate (40 and 24 ps at tt, DNL 1.24), and a sweep in steps of a third of an LSB cannot decide 0.9.
     - High
     - A pseudo-differential line of two complementary inverter chains, each slice inverting both rails and passing them on crossed, so every sampler decides on a rising plus input; ``tdc_split`` buffers each pin onto the two rails.
     - Bench ``tdc`` sweeps in steps of a tenth of an LSB and prints ``dnl_lsb`` beside ``dnl_bound_lsb``, simulating only the grid points near a code edge: 0.34 at tt, 0.42 at ss_hot, 0.37 at ff_cold, bound 0.1 (row tdc_dnl, scratch run val6 of the present bench, schematic).
   * - R17
     - The shortest pulse of the top-band change at tt (436.8 ps) is an ordinary high pulse of the old band, counted against a new period 17 % longer, so any timing fails although the new code never touched the pulse.
     - Medium
     - A change lasts from the first ring edge at which any bit of the new code acts until every bit acts and two periods have passed, with the buffer delay to spine and tap; every pulse that ends inside it counts against 45 % of the new period.
     - Bench ``dco_glitch`` prints ``min_pulse_pct`` by this definition and ``min_pulse_old_definition_pct`` beside it, with the single-band cases kept. With the odd coarse cell's turning branch matched to the even cell's, so that band duty no longer alternates with the turning cell's parity, and output taps that lengthen the high phase for the carry into band 30, it reads 47.27 % at ss_hot, 46.68 % at tt and 46.44 % at ff_cold (schematic, scratch runs gfix_ss3, gfix_tt3, gfix_ff3); the shortest pulse is the tap's high phase in the carry from (29, 511) into band 30. Before the match it missed at ff_cold (44.82 %, the low phase of band 29 at the spine).
   * - R18
     - With X = 511 and H = 8, (12, 511.5) plus one code carries to (13, 511), about 150 ps of period faster than the map assumes, and the first transistor loop ran away from K = 29 to 5 this way.
     - High
     - ``cross_enable`` stops the filter's carries and borrows while low, F clamping at 0 and 511.FF; K is still loaded. cal_fail is to drive it.
     - RTL testbench cases with X = 511 from both band edges, with crossings on and off, and carries and borrows at K = 0 and K = 30 with no wrap-around.
   * - R19
     - The loop bench normalised its gain to the fine step but not to the TDC step, so the loop gain was 0.29 at ff_cold (about 5.3 MHz, over the 5 MHz row) and 0.18 at ss_hot.
     - Medium
     - The loop bench uses the register gains of N = 16 at every corner (alpha 230/256, beta 8/256) and prints g from the measured fine and TDC steps.
     - Bench ``loop`` prints ``loop_gain``: 0.293 at tt in a scratch run (fine step 0.54 ps, TDC step 26.5 ps), above the design point of 0.21. The bandwidth rows that judge it come with the model; the bench is not in CI yet (``signoff/pending``).
   * - R20
     - final_error_ps included the TDC's static offset: code 16 was read with fb about 3 LSB late, so a perfect lock read 66 to 107 ps, while the last 5 of 25 cycles could pass a loop that still rang.
     - High
     - The TDC's strobe path is trimmed so that the centre of code 16, the decode's zero, lies within 0.18 LSB of zero lead at every corner. The loop bench judges the error over the last 10 cycles after settling and prints each cycle's fb count and DCO period error, and power as the analog supply power of its run plus the logic power, each printed.
     - Bench ``tdc`` prints ``offset_ps`` and ``offset_lsb`` (-0.05 LSB at tt, -0.13 at ss_hot, +0.17 at ff_cold in scratch run val6). ``tests/test_loop_measure.py`` checks the last-10-cycle window on a known error sequence. Bench ``loop`` is not in CI yet.
   * - R21
     - The edge start set H = X - 109 + 4 = 66, so the first edge borrowed whatever the sign of the error and band_crossings could not fail.
     - High
     - The design H in every run (8, and 36 since failure 52), a start 4 codes past the band edge nearer the lock, so that the loop crosses only if it corrects the right way, and crossings counted only before the last 10 cycles; none may fall in them.
     - ``tests/test_loop_measure.py`` checks that a crossing made while settled does not count. The settling run at tt in a scratch run crossed 3 bands while pulling in and none in the last 10 cycles; bench ``loop`` is not in CI yet.
   * - R22
     - test_cosim drove one all-late word, for which a single step gives 15 codes whether alpha and beta are swapped or not.
     - Medium
     - The cosimulation test starts the whole logic warm through its register port and drives six REF cycles (late, early, zero, a carry, a hold inside the hysteresis, a borrow) with X = 200 and H = 8 through the Verilator library of the loop, checking exact codes after each. A warm start always sets ``cross_enable``, so the cycles with crossings off are left to the RTL testbench of ``loop_logic``.
     - ``tests/test_cosim.py``. It failed, as it must, on copies with alpha and beta swapped, the error's sign flipped, a carry or a borrow without X, H ignored, a segment decode off by one and a restored code off by one.
   * - R23
     - The loop bench failed on "error:" in the lowercased log, dco_bench and calibrate on "error" in a line without "warning", so one ngspice fault failed one bench and passed another, and the code-to-bit functions existed three times with two bit orders.
     - Medium
     - One module, ``scripts/deck.py``, holds the DCO code pins and their levels, the deck writer with kit-inverter drivers, the ngspice run and one failure rule.
     - ``tests/test_deck.py``: code words, drivers, each failure line at the start and at the end of a clean log, warnings, a good and a broken deck through ngspice.
   * - R24
     - The cell schematics were written by a script from private device lists, so the schematic was not the source.
     - Low
     - The xschem schematics in ``cells/`` are the sources, each size's reason as text beside its device; the device lists and their generator are retired.
     - ``make cells`` netlists every schematic with xschem; every bench simulates those netlists.
   * - R25
     - f_max at ss_hot was 969 MHz on the schematic, under the plan's 1 GHz, and extraction of the drawn fine stage will slow the ring.
     - Medium
     - Low-threshold NMOS and wider devices in dco_enable, and a shorter fixed delay in the fine stage (438 ps rise plus fall at ss_hot, from 484).
     - Bench ``dco`` in the CI run at commit e3ee928, schematic: f_max 1014.9 MHz at ss_hot (1299.9 at tt, 1622.4 at ff_cold); 800 MHz at ss_hot lies in band 29 (1483.0 to 1162.3 ps) with band 30 above it. With the present code clock and output taps, scratch runs of bench dco give 1019.7 MHz at ss_hot, 1306.2 at tt and 1658.2 at ff_cold. The margin over 1 GHz at ss_hot is small, and the code path's loads on ring_in took back about 30 ps of the stage's gain.
   * - R26
     - The failure record said the TDC's sense amplifier had been replaced by a master-slave flop, while the landed slice was a sense amplifier with a hold latch.
     - Low
     - The TDC entries of ``doc/failures.rst`` are corrected.
     - Read against ``cells/tdc_slice.sch``.
   * - R27
     - The benches took 3 to 4 times the plan's minutes (dco 11 to 22, dco_glitch 15 to 17, tdc 10 to 18, divider 9 to 11 a corner, dco_cal 51, the loop 73), so calibration and the loop could not enter CI.
     - High
     - dco_cal races the main path at the two boundaries of the operating band and at the code where their periods meet for X_start, then compares in steps that double while the decision holds; bench dco packs its codes into few transients, one fine transient a band at 150 steps a period, each led by an untimed code; the TDC sweep keeps to the grid points near a code edge; CI runs sign-off on six cores so that six calibration decks of 3 GB fit in memory.
     - Not met. dco, dco_glitch, dco_cal, tdc, divider and logic are in CI at their corners, and the loop is not. In the CI run at commit 3b21162 the benches took about 380 core-minutes (67.6 minutes of wall time on six runs at once): dco 39.3, 30.7 and 48.2 CPU minutes at tt, ss_hot and ff_cold, dco_glitch 12.9, 10.6 and 19.1 (runs that end 7.5 periods after their last change, with device bypass), tdc 10.1 to 11.6, divider 6.1 to 6.7, dco_cal 12.5, 13.1 and 32.4 and 12.7 to 27.2 for each of its six mismatch samples (device bypass in the calibration decks), logic 0.3. The same unchanged benches read about a quarter more than in the CI run at commit 906fa7c, because their CPU minutes follow the load on the machine. The loop took 45.3 CPU minutes at tt in scratch run loop2tt (calibration 8.1, ten transistor cycles 26.1). Calibration decks still hold 3 GB for the device models of two DCOs.
   * - R28
     - Monotonic operation with mismatch was never measured.
     - High
     - dco_cal takes the kit's mismatch per device instance from signoff's sample header, so the two rings and the arbiter get independent mismatch, with the main path first in every deck so that each deck draws the same mismatch.
     - Row monotonic_mismatch (6 samples at tt), in CI. In the CI run at commit 906fa7c with one X and G = 20, samples 1 and 5 rose by 3.85 and 0.96 ps at K = 23 and 20, boundaries that are not calibrated. With G = 28 for the common X and each calibrated boundary on the larger of its passes plus 8 (failure 53), scratch run g5 met the row in all six samples, by 2.83 ps at worst (sample 1, K = 23), and row monotonic at tt, ss_hot and ff_cold by 8.63, 7.47 and 3.15 ps (schematic).

4. Findings on the landings up to commit b100e77
================================================

The landings up to commit b100e77 were read as netlists, benches, logic and recorded runs, with CI run on a clean clone. R29 and R31 concern the loop, and R30 and R32 to R34 the DCO's boundaries and code word and the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R29
     - The lock rows read a settling run on fitted stand-ins with ``loop_logic`` alone, whose straight band law put (28, 247) 19.7 ps under (27, 511) where dco_cal measured 8.63 ps. The ten transistor cycles were judged only by their start, counts and correction signs, so a loop with g = 2.2 diverging to -1163 ps passed with 7 corrections of the right sign. With no frequency-locked step the ff_cold settling run never pulled in.
     - High
     - The loop rows read one transistor run with every analog block that acts while tracking in transistors and the whole ``vertile_logic`` co-simulated, set up through its register port and started by its warm start (restored X, own codes, calibrated band and code). The start lies a few proportional steps inside a band beside a calibrated boundary, on the side from which the loop crosses toward the target, judged by period and not by code (``doc/failures.rst``, failure 81), with the first fb 200 ps from lock against the drift. Where the start of N = 16 drifts more than 120 ps a reference cycle, the bench takes the ratio from 8 to 16 whose start drifts least. The run lasts 30 cycles; the rows read its last 5, and the bench fails on a wrong fb count, a start off plan or an error that does not decay. After the frequency-locked step the logic pulses the code by the first error times the FLL gain for one cycle and runs the PI filter in gear for 16 cycles. The stand-in settling run and its stand-ins are removed.
     - Bench ``loop`` in ``signoff/vertile.toml`` at every corner. In scratch runs with ``signoff sim`` the loop crossed once the right way and counted N in every cycle: 39.3 ps over the last 5 cycles at tt (loop_tt10, N = 16, power 7.72 mW) and 2.5 ps at ss_hot (loop_ss10, N = 10). At ff_cold (loop_ff9, N = 11) the start ran 19.8 ps a period slow and the loop never left acquisition; see ``doc/loop.rst`` and ``signoff/pending``. In the CI run at commit 6221a4e, with the start chosen by period and 30 cycles, the bench met lock_typical, band_crossing and power at tt (41.9 ps, N = 8, one crossing, 7.72 mW) and crossed once and ended at 41.7 ps at ss_hot (N = 11); at ff_cold it stopped at its fitted start drift of 234.7 ps against 141.4 ps (failure 84). Before the pulse and gear the same tt start ended at 111.3 ps (loop_tt6). ``tests/test_loop_bench.py`` and ``tests/test_loop_measure.py`` feed the judge a diverging, a ringing, a slipping and a short record, all of which fail. The planted fault ``tests/faults/error_sign.patch`` runs with ``--release`` only; in one scratch run at tt (fault_tt) the bench failed it, with the phase error growing to 9211.9 ps over the last 5 cycles.
   * - R30
     - At ss_hot the two calibrated boundaries of band 29 came out 57 codes apart (passes 267 and 265 above, 210 and 208 below), so the common X of 294 dropped the period by 57 ps at K = 26, and with H = 36 the slowest code held above that boundary, (27, 258), still ran 33 ps faster than (26, 511). A target period in between has no code, and a z-domain run of the carry and borrow rules at N = 11 made 22 crossings in 100 cycles and reached 918 ps. Every crossing also kicks the phase by about N times the drop.
     - High
     - The boundary into band 30, which at ss_hot needs about 40 codes more than any other, keeps its own code and stays out of the common X where band 29 has a calibrated boundary below it. H is 80 codes, sized from the largest excess of X over a boundary's own ideal code in the CI run at commit 4105410 (about 50 codes over the corners and samples), and G is 40 (R32, failure 72). Codes per parity were not chosen: the tt and mismatch staircases show no parity pattern, and at ss_hot the odd parity would again be set by the boundary into band 30. Equal odd and even cells and a table per boundary were not tried. Open: where the calibrated band is low, the boundary into band 30 takes the common X, which at ss_hot lies about 40 codes under its need; no bench runs that case.
     - Bench ``dco_cal`` prints ``hole_max_ps`` (the period of (K, 511) less that of (K+1, X_K - H), over every boundary from 400 MHz to the band above the operating one, with the codes the logic holds there) and ``landing_step_max_ps`` at every corner and sample. Scratch runs with ``signoff sim`` (schematic): ``hole_max_ps`` of -31.1 ps at tt (cal_tt, G = 28), -30.5 ps at ss_hot (calA_ss, G = 40, X = 249) and -24.4 ps at ff_cold (cal_ff_cold, G = 28). Logic case ``ss_hot_hole_k26`` runs the model on the ss_hot staircase of that CI run with a target inside the former hole; it locks there with no band change over its last 64 cycles, and the model puts the hole at -34.0 ps with X = 246 and H = 80 against +31.6 ps with X = 294 and H = 36.
   * - R31
     - The reset gains were sized for dTDC / dT = 66.7, where the transistor fits give 45.3, 50.5 and 44.5 at tt, ss_hot and ff_cold, so g was 0.317, 0.285 and 0.323 and a z-domain model of the filter puts the bandwidth at 5.9, 5.1 and 6.1 MHz, over the 5 MHz row; the FLL step overshot by about 47 %.
     - High
     - Reset gains for dTDC / dT = 45: alpha = 2419 / N, beta = 84 / N, FLL gain 11520 / N (1/256 code), g = 0.21 at tt, 3.21 MHz and 1.15 dB in the model.
     - Bench ``loop`` prints ``loop_gain``, ``loop_bandwidth_mhz`` and ``loop_peaking_db`` from its measured steps at the ratio it runs: 0.185, 2.67 MHz and 1.19 dB at tt and N = 16 (scratch run loop_tt10), 0.188, 2.79 MHz and 1.20 dB at ss_hot and N = 10 (loop_ss10), 0.158, 2.22 MHz and 1.45 dB at ff_cold and N = 11 (loop_ff9), from steps measured at 25 ps time steps, where 10 ps steps gave dTDC / dT = 45.3 at tt. ``registers_tb`` checks the reset table. The model rows bandwidth and peaking over every ratio are not built yet (``signoff/pending``).
   * - R32
     - Row monotonic was met inside its own error: by 3.15 ps at ff_cold with ``period_rise_error_ps`` = 1.52 ps, and by 2.83 ps in mismatch sample 1 where standard errors reach 2.8 ps. The calibration decks ran at 50 steps a period with a 25 ps cap, which reads a period about 15 ps long at tt, and how much that moved X or the rise had not been measured.
     - Medium
     - ``period_rise_ps`` is the largest boundary change plus three times its standard error. Every calibration transient, comparisons included, runs at a largest step of 10 ps, where the standard error of a period falls from up to 5.5 ps to 0.3 ps and X rises by 5 to 8 codes at tt (calibration section 6.2). G is raised from 28 to 40 (failure 72). The loop bench calibrates at its own deck's step.
     - ``tests/test_calibrate.py`` gives the figure a rise of -1 ps with a 1 ps error (it reads +2 ps), picks the worst bound in either order and fails on a missing or garbled error. Scratch runs with ``signoff sim`` (schematic, G = 40): at tt with a 25 ps cap (calA_tt) -0.76 ps (-8.63 ps measured, error 2.62 ps), and with the 10 ps cap (calC_tt) -5.13 ps (-5.58 ps, error 0.15 ps), and at ss_hot and ff_cold -9.40 and -6.18 ps with errors of 0.13 and 0.21 ps (calB_ss, calB_ff), so every error is under a tenth of its margin. In the CI run at commit 3f0aec6 mismatch sample 5 rose by +3.03 ps with its errors (+2.67 ps measured) at its own code above the band, and the row failed; with a near guard of 20 codes a rerun of that sample alone (scratch run s5) gave -3.66 ps (failure 77). The other five samples gave -11.13 to -4.56 ps.
   * - R33
     - At tt, ss_hot and ff_cold bench ``dco_glitch`` gave ``select_margin_ps`` of -19.4, -16.3 and -11.1 ps and ``split_traversals_max`` = 1. The period error across a borrow reached 102.4 ps at ff_cold, and a top-band carry still ran one traversal at the new coarse code with the old fine code, because the varactors lag. The glitch row passed only because of where the late bit landed.
     - High
     - Partly fixed. The 101 ps borrow at ff_cold came from the select of cell 7, which crossed half the supply 15 ps before the edge reached the cell (failure 73): the selects of cells 2 to 29 now come from ``dco_select_flop`` with twice the output drive, and ``dco_gated_clock_rise`` opens 48 ps earlier. Open: the varactor kick that shortens the first traversal of the carry into band 30 by 23 ps (failure 75) and the fine bits of a borrow, which settle before the falling traversal leaves the fine stage (failure 76). A fine shadow register loaded one traversal early was not built, because in band 30 ``take`` is not yet high one traversal early; a fine stage that switches its varactors only while ``tune`` is high is the fix in view.
     - Bench ``dco_glitch`` at every corner prints the four figures. Scratch runs r33_sel_ss, r33_sel_tt and r33_sel_ff (schematic) gave ``select_margin_ps`` -19.2, -15.9 and -10.5 ps, ``split_traversals_max`` 1, ``period_error_carry_ps`` 32.2, 21.8 and 17.6 ps and ``period_error_borrow_ps`` 23.4, 10.5 and 12.2 ps, with ``min_pulse_pct`` at 47.27, 46.72 and 46.44 %. The misses stand in ``signoff/pending`` (glitch_code_word) with the three attempts.
   * - R34
     - CI at commit b100e77 took 276 CPU minutes and 48 minutes of wall time without the loop, and at commit 4105410, with the loop at every corner, 440.8 and 101.7, the loop at ff_cold stopped at its limit. Still to come are the model, noise, fine-stage and flow benches.
     - High
     - Partly fixed. Bench dco times eight fine pairs a band at 150 steps and its band codes in two decks (fine step error stated as 0.55 ps), tdc resolves only the edges that set its figures to one grid step, divider runs one window from N = 4 through 8 to 16, and the loop bench fails a start that would saturate the TDC before its loop deck. The 10 ps step of the calibration (R32) made dco_cal about half as long again, and a loop at a ratio other than 16 adds the lower band ends and the 800 MHz power run. Since six runs at once leave two of the eight cores idle, a run now holds a second deck where two need nothing of each other: the calibration's period runs share their codes between two decks, dco and dco_glitch run two decks at once, and the loop bench runs its TDC fit beside its fit and its power decks beside its loop deck (failure 85). No deck changed, so no figure moved; the CPU minutes did not fall. A 15 ps largest step and the loop bench's tolerances in dco_cal were tried and not taken (``signoff/pending``), and a 20 ps step or a tighter reltol at one band-19 code read the period 24 ps long or took a third more steps.
     - The README lists each bench's CPU minutes from the CI run at commit 6f7bb42: 689.6 CPU minutes and 95.6 minutes of wall time in all, with the loop at tt and ss_hot run whole: dco 89.8, dco_glitch 53.0, tdc 24.4, divider 11.4, dco_cal 316.4 with its samples, and the loop 78.6 at tt (68.3 wall) and 59.0 at ss_hot. The locked rows list the loop first, so the loop runs shared the cores with dco_cal from the start, and both read more CPU than in the run at commit 6221a4e (541.1 in all, 99.0 minutes of wall time), where the loop ran last (``doc/failures.rst``, failures 83 and 85). The architecture's budgets of 480 CPU minutes and 80 minutes are missed, dco_cal by 166 minutes; open in ``signoff/pending`` (ci_budget).
