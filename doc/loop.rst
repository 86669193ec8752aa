.. ---------------------------------------------------------------------------
.. loop.rst: closed-loop bench, method and results
.. ---------------------------------------------------------------------------

=====================================
vertile closed-loop bench
=====================================

1. Method
=========

The closed loop at N = 16 and 800 MHz is judged on one transistor run at each
corner. Every analog block is in transistors, with the replica and the arbiter
stopped as they are while tracking, and the product logic ``vertile_logic`` is
co-simulated through d_cosim and Verilator. The logic is set up only through
its register port. The bench ``scripts/loop_bench.py`` runs the following
steps in one command at its corner.

1. The compensation calibration (replica and arbiter on transistors) gives
   X, the calibrated band's own codes and a first estimate of the lock code
   (K, F).
2. The probe run holds the transistor DCO path at that estimate for ten
   periods, and the estimate is moved by the probe's period error.
3. The fit run starts the DCO path at the loop's start code and times it
   at two fine codes 16 codes either side of the moved estimate, at both
   ends of the lock band and of the start band, and at the start code
   itself. It gives the lock code, the local fine step, the divider
   latency, and the time from the enable to the first fb of the start
   code.
4. The TDC fit run reads the transistor TDC at 16 known fb delays and fits
   its step and offset.
5. The loop run. The start code lies past the calibrated boundary nearer the
   lock, a few codes inside the band beside it, so that the loop crosses the
   boundary only if it corrects the right way. From the band above the start
   runs fast, and the first reference edge is placed so that fb arrives
   200 ps late (plus the TDC offset), against the drift. From the band below
   it is the other way round.
6. The whole ``vertile_logic`` is synthesised onto sky130_fd_sc_hd and its
   power is taken from OpenSTA at 50 MHz.

2. Warm start of the loop run
=============================

The loop run starts the logic by its warm start. The registers are written on
a 250 MHz bench reference while the ring is parked, because a 50 MHz
reference would spend about 200 ns of transistor time on the writes. The
50 MHz grid starts at the edge that raises the DCO enable. The writes are
listed below, one a reference edge after two edges of reset.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Address
     - Register
     - Value
   * - 0x07
     - X_CODE
     - common X of the calibration
   * - 0x09
     - X_ABOVE
     - own code of the boundary above the calibrated band
   * - 0x0A
     - X_BELOW
     - own code of the boundary below it
   * - 0x0B
     - CAL_BAND
     - calibrated band
   * - 0x08
     - CODE
     - start code (K, F)
   * - 0x00
     - CONTROL
     - run and warm

Four edges after the run write the logic raises the DCO enable and releases
the counter, and the frequency-locked step (mode ACQUIRE) starts from the
restored code. It hands over to the PI filter (mode TRACK) once a pair of
samples in range drifts by less than two TDC steps. Ratio, hysteresis
(H = 36) and the gain table keep their reset values, as on the chip.

3. Loop gain
============

The reset gains are alpha = 2419 / N, beta = 84 / N and an FLL gain of
11520 / N, in 1/256 of a code. They give g = alpha x N x dT / dTDC = 0.21 at
dTDC / dT = 45, the ratio that the transistor fits at 10 ps steps gave at tt
(45.3, with 50.5 at ss_hot and 44.5 at ff_cold). The bench prints g from its
own measured steps and the closed-loop bandwidth and peaking that a z-domain
model of the filter, its register and the DCO's code-take delay gives at that
g (``loop_measure.closed_loop_response``). At g = 0.21 the model gives
3.21 MHz and 1.15 dB. The earlier gains, sized for dTDC / dT = 66.7, gave
g = 0.317, 0.285 and 0.323 at tt, ss_hot and ff_cold, or 5.9, 5.1 and
6.1 MHz in the same model.

4. Judging the run
==================

The run lasts 20 sampled reference cycles. ``final_error_ps`` is the largest
phase error over the last 5 of them, and ``band_crossings`` counts the coarse
changes before those 5, or none where the last 5 change band. ``power_mw`` is
the IP supply's power over the last 5 cycles plus the logic power, each
printed. The bench fails where an fb interval does not count N, where the
start misses its plan by more than three TDC steps, where the DCO enable
rises away from its planned time, or where the phase error does not decay
(``loop_measure.decay_failures``: the worst of the last 5 cycles must be
under half the worst before them, or under two TDC steps, and not above the
worst of the 5 cycles before by more than one step).

Every deck of the bench runs at a largest step of a fiftieth of the 800 MHz
period (25 ps), with trtol = 7 in every deck (``xtrtol`` for the loop deck's
XSPICE devices), so that the fits time the DCO as the loop deck runs it. The
final error at 50 and at 200 steps a period has not been compared yet. The
whole bench at 200 steps ran past the 60-minute limit of its configuration
at tt (scratch run loop_tt200). A second run with a longer limit (loop_tt200b)
was stopped in its loop deck to free the machine for CI, after its fits had
taken 27 CPU minutes. Those fits already differ from the ones at 50 steps:
the lock at (27, 442.4) against (27, 469.0), a fine step of 0.573 ps against
0.539 ps, a TDC step of 25.91 ps against 27.41 ps, and so g = 0.209 against
0.185, so the step of the transistor decks moves the periods by about 1 %.

A planted fault, ``tests/faults/error_sign.patch``, flips the sign of the
decoded TDC error. It is a [[fault]] of the sign-off configuration that must
fail row lock_typical, and because it costs a whole loop run it runs only
with ``signoff run --release``.

5. Results
==========

The runs below were made with ``signoff sim`` outside CI, on the schematic
with estimated wire loads, with the gains of section 3. Run loop_tt3 (24
cycles) had the logic of the previous change, run loop_tt6 (20 cycles) the
logic and fit run described above. The bench judged loop_tt6 on its own
figures, so its rows read it: lock_typical misses, band_crossing and power
are met at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - loop_tt3
     - loop_tt6
   * - calibration, CPU minutes
     - 6.5
     - 7.9
   * - X, own code above, own code below
     - 267, 247, 248
     - 267, 247, 248
   * - lock code, fine step, TDC step
     - (27, 468.7), 0.526 ps, 27.41 ps
     - (27, 469.0), 0.539 ps, 27.41 ps
   * - g, bandwidth, peaking (model at the measured g)
     - 0.181, 2.58 MHz, 1.21 dB
     - 0.185, 2.67 MHz, 1.19 dB
   * - start code, planned and measured first error
     - (28, 214), 193.3 ps, 319.2 ps
     - (28, 214), 193.3 ps, 223.6 ps
   * - cycle of the handover to TRACK
     - 7
     - 13
   * - crossings while pulling in, in the last 5 cycles
     - 1, 0
     - 1, 0
   * - largest error over the last 5 cycles
     - 342.0 ps
     - 111.3 ps
   * - analog power, logic power, total
     - 3.80, 3.75, 7.55 mW
     - 3.79, 3.76, 7.55 mW
   * - loop deck, whole bench, CPU minutes
     - 25.6, 37.0
     - 25.1, 38.7

In both runs the first frequency-locked step crossed from band 28 to band
27, the right way, and every fb interval counted 16. The start code ran
14 ps a period faster than the lock. In loop_tt3 the step settled on the
pair of the first and second edges after it, which still ran about four of
its sixteen periods at the old, fast code, so it handed over 12.7 codes
slow, and the PI then held the phase at about 340 ps. Runs loop_tt4 (16
cycles) and loop_tt5 (20 cycles, pulls held for three saturated samples)
did the same, to 346.5 and 342.0 ps (``doc/failures.rst``, entry 64). In
loop_tt6 the second step came on the pair of the second and third edges
after the first, brought the code to (27, 467) at cycle 9, and the period
stayed within 0.7 ps of the target from there. The phase was left at about
110 ps by the drift before that step took effect, and from cycle 13 the PI
stepped the code to (27, 469), which moved the period by less than 0.3 ps,
so the error fell only from 115 to 111 ps by cycle 20. The start's first
error came within 1.1 TDC steps of its plan, where loop_tt3 missed by 4.6,
because the fit run now starts the ring at the start code and times it.
At 25 ps steps the fits give dTDC / dT = 52 at tt, where 10 ps steps gave
45.3, so the bench's g is 0.18 rather than 0.21.

At ss_hot (run loop_ss2, same logic as loop_tt6) the bench measured g =
0.182 and the lock at (29, 372.6), 106 codes from the nearest calibrated
boundary, so the start (30, 242) ran 87 ps a period fast. The phase slipped
by more than a reference period within 8 cycles, a pull on the wrapped
phase took the code back to band 30, and the bench failed the run with
5.1 ns over the last 5 cycles (37.8 CPU minutes, loop deck 23.3). The
start rule needs a lock near a boundary, which is the open ratio choice of
``signoff/pending`` (loop_start_ratio).
