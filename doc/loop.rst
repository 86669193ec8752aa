.. ---------------------------------------------------------------------------
.. loop.rst: closed-loop bench, method and results
.. ---------------------------------------------------------------------------

=====================================
vertile closed-loop bench
=====================================

1. Method
=========

The closed loop at N = 16 and 800 MHz is judged in two runs at each corner,
because a reference cycle of the whole loop on transistors costs about three
CPU minutes (an earlier transistor loop took 73 minutes for 25 cycles), and
a pull-in across a band takes a few hundred cycles. The bench
``scripts/loop_bench.py`` runs the following steps in one command at its
corner.

1. The compensation calibration (replica and arbiter on transistors) gives
   X and the period of every band near the target at F = 0 and F = 511.
2. The fit run puts the transistor DCO, with ``clk_buffer`` and 150 fF of
   spine, ``div_tspc`` and ``retime_flop``, at two fine codes 16 codes either
   side of the lock estimate. It gives the local fine step, the divider
   latency and the time of the first fb after a start.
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
bench files and never part of the IP.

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

5. Results
==========

The figures below come from one run of bench ``loop`` at tt (1.8 V, 25 C),
made with ``signoff sim`` on the schematic at commit 53b152e with the
calibration script of that time. The run took 16.6 CPU minutes of
calibration, 2.7 of fit, 1.8 of TDC fit and 0.3 of settling run, and the
transistor run's minutes are given with its figures.

The first table lists the block fits.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 40

   * - Figure
     - Value
     - Unit
     - Run and type
   * - ``x_code``
     - 259
     -
     - calibration, transistors
   * - ``lock_k``, ``lock_f``
     - 27, 458.1
     -
     - calibration and fit, transistors
   * - ``fine_step_ps``
     - 0.540
     - ps
     - fit, transistors
   * - ``divider_latency_ps``
     - 249
     - ps
     - fit, transistors
   * - ``tdc_step_ps``
     - 26.5
     - ps
     - TDC fit, transistors
   * - ``tdc_offset_ps``
     - -15.8
     - ps
     - TDC fit, transistors
   * - ``loop_gain``
     - 0.293
     -
     - fit and TDC fit

The loop gain is 40 % above the design point of 0.21, because the fine step
is 0.54 ps against the 0.45 ps of the plan and the TDC step 26.5 ps against
30 ps.

The second table lists the settling run, which uses the stand-ins.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 40

   * - Figure
     - Value
     - Unit
     - Run and type
   * - Start code
     - (28, 255)
     -
     - settling, behavioural DCO and TDC
   * - ``settle_start_distance``
     - 49.9
     - codes
     - settling, behavioural DCO and TDC
   * - ``settle_start_error_ps``
     - -200.6
     - ps
     - settling, behavioural DCO and TDC
   * - ``settle_settled_cycle``
     - 234 of 430
     -
     - settling, behavioural DCO and TDC
   * - ``final_error_ps``
     - 17.5
     - ps
     - settling, behavioural DCO and TDC
   * - ``settle_final_offset_ps``
     - -12.6
     - ps
     - settling, behavioural DCO and TDC
   * - ``settle_period_error_ps``
     - 0.46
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

The lock code (27, 458) lies 53 codes under the top of band 27, so the run
starts in band 28 just above its borrow threshold, with fb early. The first
correction borrows into band 27. The loop then slips a reference cycle,
carries back into band 28 at cycle 50 and borrows again at cycle 54, before
it settles in band 27 from cycle 234.

The start error was -200.6 ps where -300 ps was set, because in this run
the ring of the stand-in started before it had taken the start code, and
its first cycle ran 60 ps short. The ring now starts 1 ns after the
stand-in takes its code.

The transistor run of that bench run did not finish. It had run 42 minutes
of wall time, on a machine shared with other simulations, when signoff
stopped the bench at its 60-minute limit, so the run gave no figure and
signoff recorded every row of the bench as not measured. A two-cycle
transistor run of the same deck, made outside signoff with the
calibration of an earlier fine stage, took 11.4 CPU minutes for 62 ns and
gave the right fb count (16) in both cycles, one judged correction of the
right sign, 4.78 mW of analog supply power and 0.39 mW of logic power. By
that rate the ten-cycle run needs about 40 minutes at one corner, so the
bench as a whole takes about 60 CPU minutes a corner, over the 20 to 30
minutes that CI allows it.

6. Open points
==============

The lock rows at ss_hot and ff_cold were not run. The settling time grows
with the distance from the start code to the lock code, because the logic
has no frequency-locked step yet, so a corner whose lock code lies near the
middle of its band may need several hundred cycles.
