.. ---------------------------------------------------------------------------
.. loop.rst: closed-loop bench, method and results
.. ---------------------------------------------------------------------------

=====================================
vertile closed-loop bench
=====================================

1. Method
=========

The closed loop at N = 16 and 800 MHz is judged in two runs at each corner,
because a reference cycle of the whole loop on transistors costs two to three
CPU minutes (an earlier transistor loop took 73 minutes for 25 cycles), and
a pull-in across a band takes up to a few hundred cycles. The bench
``scripts/loop_bench.py`` runs the following steps in one command at its
corner.

1. The compensation calibration (replica and arbiter on transistors) gives
   X and a first estimate of the lock code (K, F) from its band periods.
2. The probe run holds the transistor DCO path at that estimate for ten
   periods. The estimate is moved by the probe's period error over the
   calibration's mean fine step of the band.
3. The fit run puts the transistor DCO, with ``clk_buffer`` and 150 fF of
   spine, ``div_tspc`` and ``retime_flop``, at two fine codes 16 codes
   either side of the moved estimate, then at both ends of the lock band
   and of the band that the settling run starts in. Each code is read from
   six DCO cycles after its load edge, because the DCO takes a code three
   to four cycles after that edge. The run gives the band law, the local
   fine step, the divider latency and the time of the first fb after a
   start at the estimate.
4. The TDC fit run reads the transistor TDC at 16 known fb delays and fits
   the TDC step and the phase error read as mid-scale (the offset).
5. The settling run closes the loop through the co-simulated logic around
   behavioural stand-ins fitted in steps 3 and 4, and starts beside a band
   edge with a phase error of about 300 ps.
6. The transistor run closes the loop on transistors alone, started at the
   lock code, for ten reference cycles.
7. The logic power comes from OpenSTA on the synthesised netlist at 50 MHz.

Every figure below names the run that made it. All come from the schematic,
with estimated wire loads and no extraction.

2. Loop settings
================

The register gains are those the chip uses at N = 16 and are the same at
every corner, so the loop gain g = alpha x N x dT / dTDC follows the
measured fine step dT and TDC step dTDC. The bench prints g from the two
measured steps. The table below lists the settings.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Setting
     - Value
     - Note
   * - alpha
     - 230 / 256
     - Codes per TDC step, 0.9 at the design point
   * - beta
     - 8 / 256
     - Codes per TDC step and cycle, 0.03 at the design point
   * - H
     - 36
     - Design hysteresis of the borrow threshold (8 in the runs of section 7 and of section 5 outside 5.1)
   * - FLL gain
     - 1067 / 256
     - Codes a step of drift for the crossing aid, the reset value at N = 16
   * - X above, X below
     - from calibration
     - Own codes of the calibrated band's boundaries (one X for every boundary in the runs of section 7 and of section 5 outside 5.1)
   * - cross_enable
     - 1
     - Calibration found X
   * - Ratio
     - 16
     - 800 MHz from 50 MHz

3. Settling run
===============

The stand-in DCO (``tests/standins/dco.spice``) integrates its phase from a
period that the bench computes from the code pins with the band law of step
3. The law is straight between the measured fine codes of each band. It
holds no period of the calibration, which times its decks at a longer step
(section 4). The stand-in raises fb once every 16 cycles of its phase, so it also
stands in for the divider and the retime flop, and the fb count of this run
is 16 by construction. Its code takes effect 2.5 DCO periods after the
logic sets it, as the transistor DCO takes its code bus two to three cycles
after the REF edge on its ``load`` input. The stand-in TDC (``tests/standins/tdc.spice``) is a
delay line of event delays with the step and offset of step 4, so the
offset of the transistor TDC stays in the measured phase error. Both are
bench files and never part of the IP. The run fails if the loop reaches a
band that the law does not hold.

The transistor TDC and retime flop are not used in this run. With them the
deck costs about 20 ms of CPU a time point and 600 points a reference cycle,
so a pull-in of 300 cycles would take about an hour at one corner. The
transistor run of section 4 covers both blocks.

The start code lies a few proportional steps (4 codes) beyond the band edge
nearer the lock code, in the neighbouring band: just above X - H in the band
above, where the DCO runs fast and fb starts early, or just below F = 511
in the band below, where it runs slow and fb starts late. The loop crosses
the boundary only if it corrects the right way. H keeps its design value.
Because the start lies beside a band edge and not beside the lock code, it
carries a frequency error of the distance between them, and without the
frequency-locked step of the full logic the pull-in takes a few hundred
cycles. The run length is twice the settling time of a cycle-by-cycle
model of the filter, plus ten cycles.

The error of a cycle is the time of the fb rising edge less the REF rising
edge at the TDC pins, positive when fb is late. The lock figure is the
largest error magnitude over the last 10 cycles. A band crossing counts only
before those 10 cycles, and none counts if the last 10 cycles cross a band.
Each cycle's fb count, code and DCO period error are written to
``settle_record.txt`` and printed.

4. Transistor run
=================

Every analog block is on transistors: the DCO with ``clk_buffer`` and the
150 fF spine, ``div_tspc``, ``retime_flop``, the TDC with a kit inverter on
each output, and the replica and ``cal_arbiter`` stopped as in tracking.
The logic is co-simulated, and REF drives the ``load`` input of the DCO.
The run starts at the lock code with fb late by the TDC offset plus three
TDC steps, so that the first correction is a few codes. REF is placed from
the first fb time of the fit run, corrected by the change of period between
the fit's start code and the lock code. Its driver's input edge is placed
earlier by the REF delay of the TDC fit run, because the phase error is read
where REF crosses half the supply at the TDC. The run ends two DCO periods
after the last REF edge's 1 ns, so that a DCO edge follows the last fb.

A cycle's fb count is the number of DCO edges between consecutive fb rising
edges and must be 16. A correction is judged wherever the filter, fed with
the TDC word that the transistor TDC gave, asks for at least one code. It
is wrong if the code applied at the next REF edge moves the other way, or if
the DCO period then moves the same way as the code. The analog supply power
is the mean over the run of the IP supply, which feeds no bench driver.

The bench fails when a transistor cycle counts other than 16 DCO edges,
when fewer than ten fb intervals are recorded, when no correction is large
enough to judge, or when any judged correction goes the wrong way, because
the settling run stands for the circuit only while these hold.

The bench fails as well when the first transistor cycle starts more than
three TDC steps from its planned error, because such a run pulls in with a
saturated TDC and does not show the loop in lock.

Every transistor deck of the bench (probe, fit, TDC fit and transistor run)
runs with device bypass, a largest step of 10 ps and the tolerances
``abstol`` = 1e-10, ``vntol`` = 1e-5 and ``chgtol`` = 1e-13, so that the
fits time the DCO and TDC as the transistor run does. The calibration keeps
its own step of a fiftieth of the period, at most 25 ps, and only X and the
first lock estimate are taken from it.

The step was found from the offset of the earlier tt run, in which the
transistor cycles ran about 13 ps a period faster than the fit at the same
code. The fit deck then ran at a largest step of 25 ps and held it at
nearly every point, and the loop deck's truncation-error control held its
own steps between 4 and 21 ps (median 12 ps), with 242 rejected points in
24 ns. Short decks held at (27, 483) from the start of the ring at tt
showed the step alone to be the cause, as the table below lists. Each
period is the mean of the eleven periods after 9 ns in a 24 ns run, from
scratch runs made outside signoff on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Deck
     - Largest step (ps)
     - Tolerances
     - Period (ps)
     - Points
     - CPU min
   * - Fit deck
     - 25
     - default
     - 1242.8
     - 1008
     - 0.91
   * - Fit deck, ``load`` on REF, TDC clocked by REF
     - 25
     - default
     - 1242.6
     - 1035
     - 0.83
   * - Fit deck
     - 10
     - default
     - 1227.9
     - 2419
     - 1.57
   * - Fit deck
     - 5
     - default
     - 1225.6
     - 4820
     - 2.89
   * - Fit deck with replica, arbiter and their drivers
     - 10
     - default
     - 1227.9
     - 2419
     - 2.97
   * - Loop deck
     - 25
     - default
     - 1228.3
     - 2032
     - 3.63
   * - Loop deck
     - 10
     - default
     - 1227.5
     - 2669
     - 3.93
   * - Loop deck, replica pins on ideal sources
     - 10
     - default
     - 1227.6
     - 2675
     - 3.21 to 3.40
   * - Loop deck, replica pins on ideal sources
     - 10
     - loose
     - 1227.9
     - 2431
     - 2.66

The load pulse, the clocked TDC and the replica leave the period within
0.2 ps, and the co-simulated drivers, monitors and bridges of the loop deck
within 0.6 ps at the same step. The period error of the trapezoidal rule
grows about as the square of the step, so the ring reads 2.3 ps (0.2 %)
slow at 10 ps against 5 ps and 17 ps (1.4 %) slow at 25 ps. The looser
tolerances end the rejected points, take 3.7 in place of 4.1 iterations a
point and cut the deck's CPU by about a sixth. The replica's static pins
are held by ideal sources in place of kit inverters, which cuts it by
about a tenth. Neither feeds an IP supply.

5. Results
==========

The figures below come from scratch run ``loop2tt`` of bench ``loop`` at tt
(1.8 V, 25 C), made with ``signoff sim`` on the schematic. Its first
transistor deck ended 1 ns after the last REF edge and placed REF by its
driver's input edge, so the run stopped at the fb count of the last
interval. The transistor cycles were run again, outside signoff, from the
deck that the bench of this revision writes for the fits of ``loop2tt``
(run ``resume2_tt``), and the figures of that deck are given. The parts
took the CPU minutes below on a machine shared with other simulations.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Part
     - CPU minutes
   * - Calibration (band runs and comparisons)
     - 8.1
   * - Probe run
     - 1.2
   * - Fit run, six codes
     - 7.8
   * - TDC fit run
     - 1.7
   * - Settling run, 600 cycles
     - 0.4
   * - Transistor run, ten cycles
     - 26.1
   * - Logic power
     - 0.1
   * - Sum
     - 45.3

The next table lists the block fits.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 40

   * - Figure
     - Value
     - Unit
     - Run and type
   * - ``x_code``
     - 267
     -
     - calibration, transistors
   * - ``probe_f``
     - 471
     -
     - calibration, transistors
   * - ``probe_period_ps``
     - 1235.2
     - ps
     - probe, transistors
   * - ``lock_k``, ``lock_f``
     - 27, 445.9
     -
     - fit, transistors
   * - ``fine_step_ps``
     - 0.576
     - ps
     - fit, transistors
   * - ``divider_latency_ps``
     - 244.6
     - ps
     - fit, transistors
   * - ``tdc_step_ps``
     - 26.12
     - ps
     - TDC fit, transistors
   * - ``tdc_offset_ps``
     - 0.18
     - ps
     - TDC fit, transistors
   * - ``ref_delay_ps``
     - 93.0
     - ps
     - TDC fit, transistors
   * - ``loop_gain``
     - 0.317
     -
     - fit and TDC fit

The calibration's law put the lock at (27, 471), where the probe read
1235.2 ps, and the fit at 10 ps put it at (27, 445.9). Against the earlier
run at 25 ps the lock moved down by 37 codes, and the fine step fell from
0.633 to 0.576 ps, the TDC step from 26.6 to 26.1 ps and the TDC offset
from -3.9 to +0.2 ps.

The settling run gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 40

   * - Figure
     - Value
     - Unit
     - Run and type
   * - Start code
     - (28, 263)
     -
     - settling, behavioural DCO and TDC
   * - ``settle_start_distance``
     - 62.1
     - codes
     - settling, behavioural DCO and TDC
   * - ``settle_start_error_ps``
     - -328.0
     - ps
     - settling, behavioural DCO and TDC
   * - ``settle_settled_cycle``
     - 318 of 600
     -
     - settling, behavioural DCO and TDC
   * - ``final_error_ps``
     - 18.8
     - ps
     - settling, behavioural DCO and TDC
   * - ``settle_final_offset_ps``
     - -14.1
     - ps
     - settling, behavioural DCO and TDC
   * - ``settle_period_error_ps``
     - 0.08
     - ps
     - settling, behavioural DCO and TDC
   * - ``band_crossings``
     - 3
     -
     - settling, behavioural DCO and TDC
   * - ``settle_settled_crossings``
     - 0
     -
     - settling, behavioural DCO and TDC

The run starts in band 28 just above its borrow threshold, with fb early,
and the first correction borrows into band 27. Because the lock lies 62
codes away, fb slips by more than the TDC range in every cycle, and the
phase error wraps through a whole reference period 18 times while the
integral path works off the frequency error. One of these slips reads fb
late and carries back into band 28 at cycle 26, which borrows again at
cycle 36. The loop pulls in from about cycle 260 and stays within two TDC
steps from cycle 318, at (27, 446) with one code of dither.

The transistor run gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 40

   * - Figure
     - Value
     - Unit
     - Run and type
   * - ``transistor_cycles``
     - 10
     -
     - transistor run
   * - ``transistor_count_errors``
     - 0
     -
     - transistor run
   * - ``transistor_corrections``, ``transistor_sign_errors``
     - 1, 0
     -
     - transistor run
   * - ``transistor_planned_error_ps``
     - 78.6
     - ps
     - transistor run
   * - ``transistor_start_error_ps``
     - 80.7
     - ps
     - transistor run
   * - ``transistor_start_miss_steps``
     - 0.08
     -
     - transistor run
   * - ``transistor_final_error_ps``
     - 80.8
     - ps
     - transistor run
   * - ``transistor_period_error_ps``
     - 1.80
     - ps
     - transistor run
   * - ``power_mw_analog``
     - 3.81
     - mW
     - transistor run
   * - ``power_mw_logic``
     - 0.39
     - mW
     - OpenSTA, synthesised logic
   * - ``power_mw``
     - 4.20
     - mW
     - sum

Every cycle counted 16 DCO edges. The run started with fb 80.7 ps late
against 78.6 ps planned, 0.08 TDC steps off. At the first sampled REF edge
the filter asked for 2.8 codes up, and the code went from 446 to 448 while
the period fell by 1.73 ps. The later corrections were under one code and
were not judged. The error passed zero at cycle 5 and stayed within one
TDC step from there (-18.5 to +3.0 ps), at (27, 445). Over the ten cycles
the period stayed within 1.8 ps of 1250 ps.

The transistor deck of ``loop2tt``, with REF placed by its input edge, was
run again with the default tolerances at the same 10 ps step (run
``finer_tt``, 32.1 CPU minutes against about 25 for the bench's
tolerances). Every cycle counted 16 DCO edges in both. The table below
lists the cycles of the two runs.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18

   * - Cycle
     - Error (ps), bench tolerances
     - Error (ps), default tolerances
     - TDC word, bench / default
     - F, bench / default
   * - 1
     - -11.7
     - -20.7
     - 17 / 17
     - 446 / 446
   * - 2
     - -10.5
     - -30.8
     - 17 / 18
     - 445 / 445
   * - 3
     - -4.0
     - -35.3
     - 17 / 18
     - 445 / 444
   * - 4
     - 4.0
     - -28.8
     - 16 / 18
     - 445 / 444
   * - 5
     - 12.1
     - -20.7
     - 16 / 17
     - 445 / 443
   * - 6
     - 20.9
     - -8.0
     - 15 / 17
     - 445 / 444
   * - 7
     - 29.9
     - 0.7
     - 15 / 16
     - 446 / 444
   * - 8
     - 31.5
     - 7.9
     - 15 / 16
     - 446 / 445
   * - 9
     - 30.7
     - 8.4
     - 15 / 16
     - 446 / 445
   * - 10
     - 30.2
     - 7.2
     - 15 / 16
     - 446 / 445

The default tolerances put the first fb 9 ps earlier after 20 ns of ring,
which matches the 0.3 ps a period that the short decks of section 4 showed
between the two. The TDC then read one step more at cycle 2, and the two
runs kept up to two codes and 20 to 33 ps apart, each within 36 ps of
zero. Because this deck started one TDC step early, no correction reached
one code in either run, so neither judged a sign; every code move that was
made went the way the filter asked.

5.1 Run with the calibrated band's own codes
---------------------------------------------

Scratch run ``loop3tt`` ran the whole bench in one ``signoff sim`` command
at tt with the present logic: the calibrated band's own codes (247 above
and 248 below, common X 267), the crossing aid and H = 36 (schematic). The
settling run started at (28, 215), 34 codes from the lock at (27, 445.9),
crossed one band while pulling in, settled from cycle 117 of 260 and read
24.0 ps over its last 10 cycles. The ten transistor cycles started 80.7 ps
late against 78.6 ps planned (0.08 TDC steps), counted 16 DCO edges every
cycle and made one judged correction, of the right sign. Power was 3.81 mW
analog and 0.46 mW logic, 4.27 mW. The run took 51.6 CPU minutes
(calibration 10.1, fit 9.6, TDC fit 1.9, settling 0.2, transistor cycles
28.2), with the last 20 minutes of a CI run sharing the machine.

6. Open points
==============

The bench takes about 45 CPU minutes at tt, over the 20 minutes that CI
allows a bench at a corner, so it stays in ``benches/long.toml``. The ten
transistor cycles are 26 of them. They cost 0.11 CPU minutes a ns at the
10 ps step, against 0.16 with the default tolerances and kit-inverter ties
at that step, and 0.13 in the earlier run, whose solver took its own
longer steps.

The whole bench with both fixes of section 5 has run in one command at
ss_hot only (section 7). At tt its transistor cycles were run from the
bench's deck outside signoff, and at ff_cold the bench stopped in its
settling run, which does not pull in.

The calibration still times its periods at a fiftieth of the period, at
most 25 ps, so they read about 1.2 % long at tt. The bench takes only X and
the first lock estimate from it. X compares two rings timed at the same
step, and how much the step moves it has not been measured.

From the band edge beside the lock the settling run starts 62 codes off at
tt, so it slips cycles for about 250 reference cycles before it pulls in,
because the co-simulated logic has no frequency-locked step.

At the same start code the transistor loop's first fb came 12 ps later
than the fit's, where the one code between them should make it 11 ps
earlier. The REF delay of the loop deck was 19 ps longer than the TDC fit's
(111.8 against 93.0 ps), because REF also drives the DCO's ``load`` input
there. The two nearly cancel, and the cause of the first is not known.

The finer-tolerance comparison was made on the deck that started one TDC
step early, so it judged no correction.


7. Other corners
================

Scratch runs ``loop2ss`` and ``loop2ff`` ran the whole bench with
``signoff sim`` at ss_hot and ff_cold on the schematic, with the bench of
the tt run's transistor deck (section 5). At ff_cold the fit run took a
start-up edge of fb as its first fb and stopped. The fit's output was then
read with the fit of this revision, which ignores fb edges before the
enable, and the TDC fit and settling run were made outside signoff with the
bench's own functions (run ``ff_rest``). The table below lists the figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - ss_hot
     - ff_cold
   * - Calibration, CPU minutes
     - 8.5
     - 19.7
   * - Probe, fit, TDC fit and settling runs, CPU minutes
     - 1.0, 6.8, 1.5, 0.3
     - 1.3, 7.8 (wall time), 1.6, 0.4
   * - ``x_code``
     - 294
     - 282
   * - ``lock_k``, ``lock_f``
     - 29, 364.3
     - 25, 376.0
   * - ``fine_step_ps``
     - 0.663
     - 0.474
   * - ``tdc_step_ps``, ``tdc_offset_ps``
     - 33.49, 9.51
     - 21.09, 0.14
   * - ``ref_delay_ps``
     - 103.3
     - 88.1
   * - ``loop_gain``
     - 0.285
     - 0.323
   * - Start code, ``settle_start_distance``
     - (28, 507), 75.3 codes
     - (24, 507), 99.0 codes
   * - ``settle_settled_cycle``
     - 521 of 600
     - not settled in 600
   * - ``final_error_ps``
     - 24.9
     - none (fb slips in the last cycles)
   * - ``band_crossings``
     - 9
     - not printed (9 band changes while slipping)
   * - Transistor run, CPU minutes
     - 22.8
     - not run
   * - ``transistor_start_error_ps``, planned
     - 110.5, 110.0
     - not run
   * - ``transistor_count_errors``
     - 0
     - not run
   * - ``transistor_corrections``, ``transistor_sign_errors``
     - 1, 0
     - not run
   * - ``power_mw_analog``, ``power_mw``
     - 3.36, 3.75
     - not run
   * - Whole bench, CPU minutes
     - 40.9
     - 30.9 up to the settling run

At ss_hot the settling run starts in the band below, 75 codes off, slips 60
cycles and crosses back and forth nine times while pulling in, and stays
within two TDC steps from cycle 521 of 600. Its transistor cycles started
0.02 TDC steps from plan, counted 16 DCO edges every cycle and made one
judged correction the right way. At ff_cold the start lies 99
codes off. fb keeps slipping whole reference periods, and over each slip
the saturated TDC reads early and late about equally, so the integral path
gains little, and after 600 cycles the loop still slips at F = 322 against
the lock at F = 376, with the DCO 25 to 27 ps a period slow. The PI loop
alone cannot pull in from that start, and the bench fails at ff_cold in its
settling run.
