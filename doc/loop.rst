.. ---------------------------------------------------------------------------
.. loop.rst: closed-loop bench, method and results
.. ---------------------------------------------------------------------------

=====================================
vertile closed-loop bench
=====================================

1. Method
=========

The closed loop is judged on one transistor run at each corner, at N = 16
and 800 MHz where that lock lies near a calibrated boundary. Every analog
block that acts while tracking is in transistors, with the arbiter stopped
as it is then, and the product logic ``vertile_logic`` is co-simulated
through d_cosim and Verilator. The replica, parked while tracking, runs in
a deck of its own for its supply power, because in the loop deck it took
45 % of the time. The first 180 ns of the loop deck of run loop_tt8 (tt)
took 529 s of CPU with the parked replica and 293 s with its fb held low by
a source in its place, and every fb edge of the two came within 0.21 ps and
every DCO edge within 0.58 ps. The logic is set up only through
its register port. The bench ``scripts/loop_bench.py`` runs the following
steps in one command at its corner.

1. The ratio. The ends of the band that holds 800 MHz and of the bands
   beside it are timed, and the start code of N = 16 (step 6) is read off
   them, with each boundary's landing taken as the code where the band
   above meets the top of the band below, plus the near guard. The
   start's drift is N times the start's period offset from the target,
   the phase that fb gains or loses each reference cycle. A start from
   the band below sits a few codes under a timed band end, so its drift
   is close; one from the band above sits at the estimated X - H, where
   the straight law between band ends is rough.
   Where the drift of N = 16 is over 120 ps, the ends of every band down
   to the one that holds 400 MHz are timed as well, and the ratio from 8
   to 16 whose start drifts least is taken. The first frequency-locked
   step acts on about the fourth fb edge, and the phase starts 200 ps
   against the drift, so four cycles of 120 ps stay inside the smallest
   TDC range of the three corners (about 340 ps at ff_cold). The drift
   replaces a start distance in codes, which left out the boundary's own
   step (``doc/failures.rst``, failure 69).
2. The compensation calibration (replica and arbiter on transistors) at
   the chosen ratio's band gives X, that band's own codes, the start code
   and a first estimate of the code (K, F) where the loop settles.
3. The probe run holds the transistor DCO path at that estimate for ten
   periods, and the estimate is moved by the probe's period error.
4. The fit run starts the DCO path at the loop's start code and times it
   at two fine codes 16 codes either side of the moved estimate, at both
   ends of the lock band and of the start band, and at the start code
   itself. A timed code within 8 codes of its band's end is left out of
   the band law, because the solver's grid moves a period by more than a
   few codes do. The fit gives the lock code, the local fine step, the
   divider latency, and the time from the enable to the first fb of the
   start code.
5. The TDC fit run reads the transistor TDC at 16 known fb delays and fits
   its step and offset.
6. The loop run. The start code lies a few proportional steps inside a
   band beside a calibrated boundary, on the side from which the loop
   crosses that boundary toward the target only if it corrects the right
   way. From the band below, the start sits under F = 511 and runs slow.
   The loop carries to X and settles in the band above, either past the
   landing or under it, in the span that the band above holds through
   its hysteresis. From the band above, the start sits just over the
   borrow threshold X - H and runs fast, and the loop borrows and settles
   in the band below. Each start is judged by its period against the
   target, not by its code, because (K + 1, X) runs faster than (K, 511)
   by the boundary's change, and the start nearest the target in period
   is taken. For a start from the band above, the first reference edge
   is placed so that fb arrives 200 ps late (plus the TDC offset),
   against the drift. From the band below it is the other way round.
7. The parked replica, with the code word and counter reset it holds while
   tracking, runs for 2 ns on its own, and its supply power over the second
   half is added to the loop's analog power.
8. The whole ``vertile_logic`` is synthesised onto sky130_fd_sc_hd and its
   power is taken from OpenSTA at 50 MHz.
9. Where the run took another ratio than 16, a loop deck of three
   reference cycles at N = 16 starts from the 800 MHz lock estimate of the
   band ends of step 1, with the logic in the same warm start, and its
   analog supply power over the last two cycles gives ``power_mw``. The
   run's own analog power is printed beside it as
   ``run_power_n<N>_mw_loop``. The power deck judges no lock, and its code,
   fine range and CPU minutes are printed (``power_run_*``).

Steps that do not need each other's results run at once, so that the bench
takes less wall time after the block benches of CI: the TDC fit (5) runs
beside the fit run (4), and the parked replica, the power deck and the logic's
power (7 to 9) run beside the loop deck (6). The period runs of steps 1 and 2
share their codes between two decks that run at once (``calibrate.py``,
``PERIOD_WORKERS``); every code runs its own transient from the operating
point in either deck, so its period does not depend on the deck. The
comparisons of step 2 stay in one session, because two sessions of both rings
would hold about 6 GB in a run. Each deck's own CPU minutes are read from its
process (``deck.run_cpu``), so a stage's figure does not take in the CPU of a
deck that ran beside it.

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
   * - 0x01
     - RATIO
     - the chosen ratio, 16 at 800 MHz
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
samples in range drifts by less than two TDC steps. The first write sets
the ratio (0x01). Hysteresis (H = 80) and the gain table keep their reset
values, as on the chip. After the handover the PI filter starts with the
pulse and the gear of the logic datasheet (section 1).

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
the IP supply's power over the last 5 cycles, the parked replica's power and
the logic power, each printed. The bench fails where an fb interval does not count N, where the
start misses its plan by more than three TDC steps, where the DCO enable
rises away from its planned time, or where the phase error does not decay
(``loop_measure.decay_failures``: the worst of the last 5 cycles must be
under half the worst before them, or under two TDC steps, and not above the
worst of the 5 cycles before by more than one step).

Every deck of the bench runs at a largest step of a fiftieth of the 800 MHz
period (25 ps), with trtol = 7 in every deck (``xtrtol`` for the loop deck's
XSPICE devices), so that the fits time the DCO as the loop deck runs it.
Its own calibration runs at the same largest step.

Scratch runs loop50 and loop200 ran the whole bench at tt at 50 and at 200
steps a period (commit 54e801d, H = 80, G = 28, schematic), and both took
N = 8. At 200 steps every period comes out about 1 % shorter. The lock moved
from (20, 256.6) to (20, 186.9), the fine step from 0.615 to 0.637 ps, the
TDC step from 27.41 to 25.91 ps and g from 0.212 to 0.232. The run at 50
steps locked, with 22.1 ps over the last 5 cycles and one crossing. At 200
steps the lock fell under the landing code of the boundary below band 20,
in the span that band 20 holds only through its hysteresis, so no start
from the band below lay on the lock's far side and the start rule took
(21, 176) in the band above, 250 codes away and 148.6 ps a period fast. The
TDC saturated in the first cycle, and the run slipped whole periods
(3642.8 ps over the last 5 cycles). The two final errors therefore do not
compare, and the study stays open in ``signoff/pending`` with the earlier
attempts (loop_tt200 ran past its time limit, loop_tt200b was stopped in
its loop deck). The bench runs at 50 steps, where its loop deck took 16.1
CPU minutes against 49.4 at 200. A 1 % shift of every period lies well
inside the loop's correction range, but it moves the lock by tens of codes,
and with it the start and the ratio choice. The bench now fails a fitted
start, before its loop deck, whose drift a reference cycle would carry the
phase from 200 ps against it past 16 TDC steps by the fourth fb edge, where
the first frequency-locked step acts: (16 TDC steps + 200 ps) / 4, 160 ps at
tt and 141 ps at ff_cold with the measured steps (scratch runs loopB_tt and
loopB_ff).

A planted fault, ``tests/faults/error_sign.patch``, flips the sign of the
decoded TDC error. It is a [[fault]] of the sign-off configuration that must
fail row lock_typical, and because it costs a whole loop run it runs only
with ``signoff run --release``.

5. Results
==========

5.1 Start by period
-------------------

The table below gives scratch runs L_tt, L_ss_hot and L_ff_cold of the bench
with the start chosen by period (section 1, step 6), made with ``signoff
sim`` outside CI on the schematic at commit 207fdea with that rule added,
G = 40, H = 80, a near guard of 20 and 20 reference cycles. The CPU minutes
are the bench's own, with up to six other runs on the eight cores.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - L_tt (tt)
     - L_ss_hot (ss_hot)
     - L_ff_cold (ff_cold)
   * - ratio, start drift by band ends
     - 8, 76.0 ps
     - 11, 62.9 ps
     - 11, 100.8 ps
   * - X, own code above, own code below
     - 289, 267, 271
     - 272, 237, 252
     - 300, 281, 283
   * - lock code, fine step, TDC step
     - (20, 257.0), 0.614 ps, 27.41 ps
     - (26, 445.2), 0.687 ps, 34.04 ps
     - (21, 290.0), 0.335 ps, 22.85 ps
   * - g, bandwidth, peaking (model at the measured g)
     - 0.212, 3.42 MHz, 1.25 dB
     - 0.191, 2.87 MHz, 1.29 dB
     - 0.139, 1.88 MHz, 1.57 dB
   * - start code, fitted drift, limit
     - (19, 506), 85.9 ps, 159.6 ps
     - (27, 161), -96.8 ps, 186.1 ps
     - (20, 507), 234.7 ps, 141.4 ps
   * - crossings while pulling in, in the last 5 cycles
     - 1, 0
     - 1, 0
     - no loop deck
   * - largest error over the last 5 cycles
     - 169.4 ps
     - 63.0 ps
     - bench failed before its loop deck
   * - power (analog at 800 MHz, logic, total)
     - 3.80, 3.92, 7.72 mW
     - 3.37, 3.92, 7.29 mW
     - none
   * - CPU minutes of the whole bench
     - 52.0
     - 39.2
     - 45.0

At tt the first frequency-locked step carried from (19, 506) to (20, 276),
19 codes over the lock, because the landing carries the near guard, and
the phase reached -281 ps before the handover at cycle 12. The handover
pulse swung it to +169 ps, and at cycle 20 it was at 53 ps and falling, so
the run now lasts 30 cycles (``doc/failures.rst``, failure 82). Scratch
run L2_tt repeated it with 30 cycles: the phase was within 42 ps from
cycle 21, and the error over the last five cycles was 41.9 ps, with one
crossing, in 58.6 CPU minutes (loop deck 21.6). At ss_hot
the start from the band above borrowed on the fourth edge, the phase
stayed at or near the TDC's end for five samples and then settled within
42 ps over the last five. At ff_cold the fitted start of N = 11, (20, 507)
from the band below, drifted 234.7 ps against the 100.8 ps of the
band-end estimate. The bench does not print which start the estimate
took, so the cause of that gap is not known. Scratch run L2_ff_cold,
which prints it, shows that the estimate took the same start from the
band below, and that the fit timed that band's end about 12 ps longer
than the calibration had (``doc/failures.rst``, failure 84).

In the CI run at commit 6221a4e (30 cycles, two decks at once where a stage
allows, schematic) the loop at tt repeated L2_tt to the printed digit:
start (19, 506), lock (20, 256.95), one crossing, 41.86 ps over the last
five cycles and 7.72 mW, in 58.2 CPU and 49.0 wall minutes. At ss_hot it took
N = 11 from (27, 161) again, crossed once and ended at 41.73 ps over cycles
26 to 30 (44.9 CPU, 36.9 wall minutes). At ff_cold it took N = 11 and
stopped at its start drift of 234.7 ps, as L2_ff_cold did. A scratch run of
the loop's own calibration decks at the loop deck's tolerances (P_ff) took
N = 15 instead and still drifted 170.7 ps against 141.4 (failure 84).

5.2 Earlier runs
----------------

The runs below were made with ``signoff sim`` outside CI, on the schematic
with estimated wire loads, with the gains of section 3 and the handover
pulse and gear of the logic. Runs loop_tt10 and loop_ss10 had the bench as
described. Run loop_ff9 still had the parked replica in its loop deck, as
had runs loop_tt8 and loop_ss8, which gave the same phase record at tt
(39.3 ps) and 0.4 ps at ss_hot, where loop_ss8 also timed its
calibration's band ends again. The bench judged each run on its own
figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - loop_tt10 (tt)
     - loop_ss10 (ss_hot)
     - loop_ff9 (ff_cold)
   * - ratio, start distance by band ends
     - 16, 10.0 codes
     - 10, 6.1 codes (N = 16: 110.9)
     - 11, 18.4 codes (N = 16: 63.7)
   * - X, own code above, own code below
     - 267, 247, 248
     - 251, 232, 216
     - 290, 279, 266
   * - lock code, fine step, TDC step
     - (27, 469.0), 0.539 ps, 27.41 ps
     - (25, 471.9), 0.678 ps, 34.04 ps
     - (21, 290.6), 0.382 ps, 22.85 ps
   * - g, bandwidth, peaking (model at the measured g)
     - 0.185, 2.67 MHz, 1.19 dB
     - 0.188, 2.79 MHz, 1.20 dB
     - 0.158, 2.22 MHz, 1.45 dB
   * - start code, planned and measured first error
     - (28, 214), 193.3 ps, 223.4 ps
     - (26, 200), 204.4 ps, 255.5 ps
     - (20, 507), -222.9 ps, -163.7 ps
   * - cycle of the handover to TRACK
     - 13
     - 4
     - none
   * - crossings while pulling in, in the last 5 cycles
     - 1, 0
     - 1, 0
     - 1, 0
   * - largest error over the last 5 cycles
     - 39.3 ps
     - 2.5 ps
     - 404.8 ps (bench failed)
   * - analog power (loop deck and parked replica), logic power, total
     - 3.80, 3.92, 7.72 mW
     - 2.58, 3.92, 6.50 mW at N = 10
     - 3.79, 3.92, 7.71 mW at N = 11
   * - CPU minutes: ratio choice, calibration, probe, fit, TDC fit
     - 1.2, 6.6, 0.5, 3.5, 1.0
     - 5.5, 7.9, 0.7, 5.6, 0.7
     - 13.0, 22.8, 1.0, 8.5, 0.9
   * - CPU minutes: loop deck, whole bench
     - 13.5, 26.6
     - 11.8, 32.4
     - 30.2 (replica in the deck), 76.7

At tt the first frequency-locked step crossed from band 28 to band 27, the
right way, and the second brought the code to (27, 467) at cycle 9, within
0.3 ps a period of the target. The phase was then about 135 ps late. At the
handover (cycle 13) the pulse held the code 14 codes up for one cycle, which
moved the period by 6.2 ps rather than the 7.5 ps of the mean fine step, and
took the phase to 56 ps. The geared filter brought it to 36 ps by cycle 16,
where it stayed at one TDC step of error with the code at (27, 468), and
every fb interval counted 16. Before the pulse and the gear (run loop_tt6)
the same start left the phase at 111.3 ps, because the PI's steps of about
2 codes fell on a flat span of the fine law (``doc/failures.rst``, entry
67). Run loop_tt7, made before the bench wrote the ratio register, which
moves the reference grid by one setup edge, handed over 22 ps earlier in
phase and ended at 61.7 ps.

At ss_hot the lock of N = 16 lay 110.9 codes from a calibrated boundary, so
the bench took N = 10. The start in band 26 crossed into band 25 on the
first step and handed over at cycle 4, and the phase was within 3.4 ps from
cycle 13. At N = 16 (run loop_ss2, before the ratio choice) the start ran
87 ps a period fast and the phase slipped by whole periods.

At ff_cold the bench took N = 11, but with the calibration's own codes the
start lay 29.6 codes from the lock and ran 19.8 ps a period slow. The first
step crossed into band 21, but the phase was saturated by then and a pull
on its way back stepped the wrong way, so the loop never left acquisition
and the bench failed the run (``doc/failures.rst``, entry 69). In CI the
bench's 45-minute limit stops the run at ff_cold.
