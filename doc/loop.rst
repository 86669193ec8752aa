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
   X and the period of the bands beside the target. It times the operating
   band and the band above at F = 0 and F = 511, and the band below at
   F = 511 alone.
2. The fit run puts the transistor DCO, with ``clk_buffer`` and 150 fF of
   spine, ``div_tspc`` and ``retime_flop``, at two fine codes 16 codes either
   side of the lock estimate, then at each band end that the calibration
   did not time. Each code is read from six DCO cycles after its load edge,
   because the DCO takes a code three to four cycles after that edge. The
   run gives the local fine step, the divider latency, the time of the
   first fb after a start and the missing band ends.
3. The TDC fit run reads the transistor TDC at 16 known fb delays and fits
   the TDC step and the phase error read as mid-scale (the offset).
4. The settling run closes the loop through the co-simulated logic around
   behavioural stand-ins fitted in steps 1 to 3, and starts beside a band
   edge with a phase error of about 300 ps.
5. The transistor run closes the loop on transistors alone, started at the
   lock code, for ten reference cycles.
6. The logic power comes from OpenSTA on the synthesised netlist at 50 MHz.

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
     - 8
     - Design hysteresis of the borrow threshold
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
1 and step 2. The law is straight between the measured fine codes of each
band. The stand-in raises fb once every 16 cycles of its phase, so it also
stands in for the divider and the retime flop, and the fb count of this run
is 16 by construction. Its code takes effect 2.5 DCO periods after the
logic sets it, as the transistor DCO takes its code bus two to three cycles
after the REF edge on its ``load`` input. The stand-in TDC (``tests/standins/tdc.spice``) is a
delay line of event delays with the step and offset of step 3, so the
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
The run starts at the lock code with fb late by
the TDC offset plus three TDC steps, so that the first correction is a few
codes. REF is placed from the first fb time of the fit run, corrected by
the change of period between the fit code and the lock code.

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

Every transistor deck runs with device bypass (``.option bypass=1``). The
time step of these decks is set by the truncation error at the ring's
edges, not by the largest step given to ``tran``, so a larger step saves
nothing. In a 14 ns window of the transistor loop deck (the DCO start),
a largest step of 25 ps and of 62.5 ps gave 1117 and 1036 time points
for the same 2.1 CPU minutes, and ``trtol`` = 20 or ``itl4`` = 50 left the
point count unchanged. Bypass cut the same window from 2.08 to 1.71 CPU
minutes with the same points, because the stopped replica and the idle
TDC slices are no longer evaluated at every iteration.

The transistor deck of the run in section 5 was run again without bypass
for its first two cycles (66 ns, 10.4 CPU minutes). It gave the same TDC
words (26 and 32), codes (483 and 473) and fb counts (16 and 16) as the
run with bypass, phase errors within 0.6 ps and cycle periods within
0.05 ps.

5. Results
==========

The figures below come from one run of bench ``loop`` at tt (1.8 V, 25 C),
made with ``signoff sim`` from ``benches/long.toml`` on the schematic, with
the bench of this revision except the fit's reading window (section 6).
The run took 44.5 CPU minutes on a machine shared with other simulations.
The table below lists the CPU minutes of its parts.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Part
     - CPU minutes
   * - Calibration (band runs and 21 comparisons)
     - 12.2
   * - Fit run
     - 2.3
   * - TDC fit run
     - 1.0
   * - Settling run, 118 cycles
     - 0.1
   * - Transistor run, ten cycles
     - 28.9
   * - Logic power
     - 0.04

The next table lists the block fits.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 40

   * - Figure
     - Value
     - Unit
     - Run and type
   * - ``x_code``
     - 262
     -
     - calibration, transistors
   * - ``lock_k``, ``lock_f``
     - 27, 482.6
     -
     - calibration and fit, transistors
   * - ``fine_step_ps``
     - 0.460
     - ps
     - fit, transistors
   * - ``divider_latency_ps``
     - 246
     - ps
     - fit, transistors
   * - ``tdc_step_ps``
     - 26.6
     - ps
     - TDC fit, transistors
   * - ``tdc_offset_ps``
     - -3.9
     - ps
     - TDC fit, transistors
   * - ``loop_gain``
     - 0.249
     -
     - fit and TDC fit

The settling run gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 40

   * - Figure
     - Value
     - Unit
     - Run and type
   * - Start code
     - (28, 258)
     -
     - settling, behavioural DCO and TDC
   * - ``settle_start_distance``
     - 25.4
     - codes
     - settling, behavioural DCO and TDC
   * - ``settle_start_error_ps``
     - -329.1
     - ps
     - settling, behavioural DCO and TDC
   * - ``settle_settled_cycle``
     - 65 of 118
     -
     - settling, behavioural DCO and TDC
   * - ``final_error_ps``
     - 12.7
     - ps
     - settling, behavioural DCO and TDC
   * - ``settle_final_offset_ps``
     - 6.2
     - ps
     - settling, behavioural DCO and TDC
   * - ``settle_period_error_ps``
     - 0.27
     - ps
     - settling, behavioural DCO and TDC
   * - ``band_crossings``
     - 1
     -
     - settling, behavioural DCO and TDC
   * - ``settle_settled_crossings``
     - 0
     -
     - settling, behavioural DCO and TDC

The run starts in band 28 just above its borrow threshold, with fb early,
and the first correction borrows into band 27. The phase error then grows
to -2.06 ns with the TDC saturated while the frequency error is worked off
at the integral gain, and the loop pulls in from cycle 53 and stays within
two TDC steps from cycle 65.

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
     - 2, 0
     -
     - transistor run
   * - ``transistor_start_error_ps``
     - -260.8
     - ps
     - transistor run
   * - ``transistor_period_error_ps``
     - 14.2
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

Every cycle counted 16 DCO edges, and both judged corrections lowered the
code while fb was early. The run did not start in lock, however. It was
set to start with fb 75.8 ps late at the lock code (27, 483), and fb came
260.8 ps early, with a DCO period 14.2 ps short in the first cycle. The
TDC saturated from the second cycle, and the code fell from 483 to 464 at
the integral gain over the ten cycles. Over these cycles the period stayed
12.6 to 14.0 ps under the band law at the code applied, so the DCO of the
transistor loop deck runs about 13 ps (28 fine codes) faster than the fit
run's DCO at the same code.

6. Open points
==============

The offset of about 13 ps between the DCO of the transistor loop deck and
that of the fit run is not explained. Until it is, the ten transistor
cycles start off lock and pull in with a saturated TDC, and the lock code
of the settling run's law differs from the transistor loop's by about 28
codes.

In the run above the fit read each code's period from three periods after
its code change, while the DCO takes a code three to four cycles after its
load edge. The periods at (27, 467) and (27, 499) each included one period
of the previous code, and (26, 0), which the calibration did not time,
read 1575 ps against about 1682 ps, because it included one period of
(27, 499). The fit now reads from six cycles after the load edge and holds
each code for 13 periods. A fit run alone with this window, on the codes
of the run above (3.0 CPU minutes), read 1260.5 ps at (27, 467), 1240.3 ps
at (27, 499) and 1681.1 ps at (26, 0), so the local fine step is 0.633 ps
and not 0.460 ps, the loop gain 0.34 and not 0.25, and the lock code
stays (27, 483.6). The settling run was repeated outside signoff, with
the bench's own functions, on the calibration periods of the run above,
this fit and the same TDC fit. It started at (28, 258) 24.4 codes off,
crossed one band, stayed within two TDC steps from cycle 50 of 126, and
gave 29.4 ps over the last 10 cycles, a limit cycle of about one TDC step
either way. It took 0.09 CPU minutes. The whole bench has not been run
with this fit.

The bench takes about 45 CPU minutes at tt, over the 20 minutes that CI
allows a bench at a corner, so it stays in ``benches/long.toml``. The
transistor run is 29 of them. The lock rows at ss_hot and ff_cold were not
run.
