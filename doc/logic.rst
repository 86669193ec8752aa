.. ---------------------------------------------------------------------------
.. logic.rst: tracking loop logic datasheet
.. ---------------------------------------------------------------------------

===============================
vertile loop logic datasheet
===============================

1. Design
=========

The tracking loop logic is synthesisable SystemVerilog in ``rtl/`` and runs
on REF alone. ``tdc_decode`` counts the ones of the TDC word and gives the
signed phase error e = 16 - ones in TDC steps, so a positive error means that
fb came late and the DCO is slow. ``loop_filter`` returns the change of the
code for the cycle, (alpha + beta) e[n] - alpha e[n-1], in units of 1/256
fine code. ``code_map`` adds that change to the state (K, F.fraction) and
carries or borrows through the compensation code X. ``code_register`` holds
the state and the DCO code word.

The TDC word is taken on the falling edge of REF, about 10 ns after the
strobe, and the new code is loaded on the next rising edge. The code
therefore reaches the DCO one rising edge after the error was sampled.

The gains alpha and beta are 12-bit words in units of 1/256 code per TDC
step (alpha = 224 is 0.875 codes per step). The proportional and integral
paths act on one state, so a carry moves both together.

The first cycles after the handover from the frequency-locked step are
handled apart, because the step leaves the frequency within half a TDC
step a cycle but the phase anywhere in the TDC range, and the filter at its
tracking gains has a slow integral pole (about 20 cycles at g = 0.19 and
beta / alpha = 0.035, with peaking at 1.2 dB).

1. The first error after the handover steps the code by that error times
   the FLL gain of the ratio for exactly one cycle. The FLL gain is the
   code change that moves the phase by one TDC step a cycle, so the pulse
   moves the phase by about the error and leaves the frequency where it
   was.
2. The filter sees a zero error on the first two cycles, while the pulse
   acts, and starts from the third.
3. For the first 16 cycles the filter runs in gear, alpha twice and beta
   four times the register values. That keeps the damping, doubles the
   natural frequency and takes the FLL's frequency residue out in a few
   cycles. The filter keeps the alpha of its last cycle, so the gear
   change at cycle 16 takes out exactly the proportional part it added and
   moves no integral.

A z-domain model of the loop with its one-cycle delay and a fine law with a
flat span of up to 3 codes (scratch study, model only) put the largest
phase over cycles 4 to 8 after the handover at 89 ps with the pulse and
the gear, against 191 ps at the tracking gains alone, for handover phases
up to 220 ps and residues up to 1.6 codes. In gear at tt the peaking is
2.5 dB, which lasts 16 cycles and is not the tracking loop's.

2. Codes
========

2.1 State
---------

The coarse code K runs from 0 to 30 and the fine code F from 0 to 511, with
8 fractional bits below F. Raising K or F shortens the period. Only the
integer part of F reaches the DCO.

2.2 DCO code word
-----------------

The fine bank of the DCO has 5 binary bits (1, 2, 4, 8 and 16 units) and 15
equal segments of 32 units. The upper 4 bits of F are decoded to the
segments ahead of the code register, so that every DCO code input comes
straight from a flop. The word is listed below in the port order of the DCO.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Logic output
     - DCO ports
     - Rule
   * - ``pass[29:0]``
     - ``pass29`` .. ``pass0``
     - ``pass[i]`` = 1 for i < 30 - K
   * - ``seg[14:0]``
     - ``seg14`` .. ``seg0``
     - ``seg[j]`` = 1 when F[8:5] > j
   * - ``fine_code[4:0]``
     - ``fine4`` .. ``fine0``
     - F[4:0]

For example, F = 101 gives F[8:5] = 3, so ``seg0`` to ``seg2`` are set and
``fine_code`` is 5. The bank then holds 3 x 32 + 5 = 101 units.

3. Code map
===========

3.1 Carries and borrows
-----------------------

A change that takes the integer part of F above 511 carries into band K + 1
at F - 512 + X. One that takes it below X - H borrows into band K - 1 at
F + 512 - X. The hysteresis H lets the loop sit a few codes below X without
chattering across the boundary when its lock point lies in the gap that the
guard leaves. Each band therefore spans 512 - X codes, and a crossing moves
K by at most one a cycle.

X is that of the boundary crossed. The two boundaries of the band that was
calibrated take their own codes, X above and X below, each the larger of
its two calibration passes plus the near guard (20 codes at reset). Every other
boundary takes the common X, the larger boundary code plus the guard G (40
at reset). A crossing lands up to its guard faster than the loop ran, and
the loop must walk that far down again without borrowing back, so H must
exceed the guard by the loop's own ripple; H resets to 80.

3.2 Crossings off
-----------------

The input ``cross_enable`` stops every carry and borrow while it is low.
F.fraction then saturates at 0.00 and at 511.FF, and K changes only when it
is loaded (at reset from ``coarse_start``, later by band search and the
ratio table). In the chip ``cal_fail`` drives ``cross_enable`` low, because
a calibration that finds no X leaves X = 511, and X = 511 does not forbid
crossings by itself. With ``cross_enable`` high and X = 511 a carry from
(12, 511.5) lands at (13, 511.5), a full coarse step faster than the map
assumes, and every F below 511 - H borrows to F + 1 in the band below, so
the loop falls one band a cycle. A target just above the top of a band makes
the loop cycle over three bands with the TDC at full scale.

3.3 Next code
-------------

The next code for each case is given below. The integer part of F after the
change is written F'. A code that lands outside 0 to 511 after a crossing is
saturated in the same way.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Case
     - ``cross_enable``
     - Next code
   * - F' from 0 to 511, and no borrow
     - 0 or 1
     - (K, F'), fraction kept
   * - F' above 511, K below 30
     - 1
     - (K + 1, F' - 512 + X)
   * - F' below X - H (or below 0), K above 0
     - 1
     - (K - 1, F' + 512 - X)
   * - F' above 511, K = 30
     - 0 or 1
     - (30, 511.FF)
   * - F' below 0, K = 0
     - 0 or 1
     - (0, 0.00)
   * - F' above 511
     - 0
     - (K, 511.FF)
   * - F' below 0
     - 0
     - (K, 0.00)

Band 0 has no band below it, so there F runs below X - H down to 0. X in
the table is that of the boundary crossed: X above for a carry out of the
calibrated band or a borrow into it from the band above, X below for the
boundary under it, the common X elsewhere.

3.4 Crossing aid
----------------

A crossing changes the period by the boundary's guard and by the error of
its calibration at once. At N = 16 the phase moves by N times that change
in every cycle, and with two cycles from a code to the sample that sees it,
a step of 12 codes took the TDC to full scale in the loop model before the
proportional path had answered (failure note in section 4 of the failure
log). The first pair of samples after a crossing therefore also steps the
code by their drift times the FLL gain of the ratio, which is the
frequency error in codes, as ``freq_lock`` does, when both samples are in
range. Only that pair is used, so a wrong gain costs one cycle and cannot
chain into further crossings.

4. Block ports
==============

Every block port is listed below, one table a block. Widths are in bits.

``tdc_decode``:

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 56

   * - Port
     - Direction
     - Width
     - Function
   * - ``q``
     - in
     - 32
     - TDC word, bit i set when slice i saw fb high
   * - ``error``
     - out
     - 6 signed
     - 16 minus the count of ones

``loop_filter``:

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 56

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``, ``rst``
     - in
     - 1
     - REF, and synchronous reset of the stored error and alpha
   * - ``gear``
     - in
     - 1
     - alpha twice and beta four times the inputs
   * - ``error``
     - in
     - 6 signed
     - Phase error e[n]
   * - ``alpha``, ``beta``
     - in
     - 12
     - Proportional and integral gains, 1/256 code per TDC step
   * - ``correction``
     - out
     - 20 signed
     - (alpha + beta) e[n] - alpha[n-1] e[n-1], 1/256 code, limited to the 20-bit range

``code_map``:

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 56

   * - Port
     - Direction
     - Width
     - Function
   * - ``coarse``, ``fine``, ``fraction``
     - in
     - 5, 9, 8
     - Present state (K, F.fraction)
   * - ``correction``
     - in
     - 20 signed
     - Change from ``loop_filter``
   * - ``x_code``
     - in
     - 9
     - Common compensation code X
   * - ``x_above``, ``x_below``
     - in
     - 9, 9
     - Own codes of the calibrated band's boundary above and below
   * - ``cal_band``
     - in
     - 5
     - Band that calibration judged
   * - ``hysteresis``
     - in
     - 9
     - Codes H that F may run below X before it borrows
   * - ``cross_enable``
     - in
     - 1
     - Low stops carries and borrows and saturates F
   * - ``coarse_next``, ``fine_next``, ``fraction_next``
     - out
     - 5, 9, 8
     - Next state, section 3.3

``code_register``:

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 56

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``, ``rst``
     - in
     - 1
     - REF, and synchronous load of the start code
   * - ``coarse_start``, ``fine_start``
     - in
     - 5, 9
     - Start code loaded while ``rst`` is high (K above 30 loads 30)
   * - ``coarse_next``, ``fine_next``, ``fraction_next``
     - in
     - 5, 9, 8
     - Next state from ``code_map``
   * - ``coarse``, ``fine``, ``fraction``
     - out
     - 5, 9, 8
     - State; the fraction clears in reset
   * - ``pass``, ``seg``, ``fine_code``
     - out
     - 30, 15, 5
     - DCO code word, section 2.2, each bit from a flop

``loop_logic`` holds the four blocks above and the crossing aid:

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 56

   * - Port
     - Direction
     - Width
     - Function
   * - ``ref_clk``
     - in
     - 1
     - REF, 50 MHz
   * - ``rst``
     - in
     - 1
     - Synchronous, loads the start code and clears the stored error
   * - ``tdc_q``
     - in
     - 32
     - TDC word, taken on the falling edge of ``ref_clk``
   * - ``x_code``, ``hysteresis``
     - in
     - 9, 9
     - Common X and H
   * - ``x_above``, ``x_below``, ``cal_band``
     - in
     - 9, 9, 5
     - Own codes of the calibrated band's two boundaries, and that band
   * - ``alpha``, ``beta``
     - in
     - 12, 12
     - Loop gains
   * - ``fll_gain``
     - in
     - 12
     - Codes a step of drift, 1/256 code, for the crossing aid
   * - ``ratio``
     - in
     - 5
     - Divide ratio N, registered to ``div_n``
   * - ``coarse_start``, ``fine_start``
     - in
     - 5, 9
     - Start code
   * - ``cross_enable``
     - in
     - 1
     - High allows carries and borrows
   * - ``pass``, ``seg``, ``fine_code``
     - out
     - 30, 15, 5
     - DCO code word
   * - ``div_n``
     - out
     - 5
     - Divide ratio to ``div_tspc``
   * - ``coarse``, ``fine``, ``fraction``
     - out
     - 5, 9, 8
     - Loop state, for benches

5. Cosimulation wrapper
=======================

5.1 Ports
---------

``cosim_top`` packs the whole logic, ``vertile_logic`` (section 7), for
ngspice's ``d_cosim`` through a Verilator library that ``make logic`` builds
as ``build/cosim/cosim_top.so``. The Verilator shim of ngspice builds its
bit masks in 32-bit integers, so no port is wider than 32 bits. vlnggen
orders the ports by Verilator's storage width and not by declaration, so a
deck must take the order from the generated ``inputs.h`` and ``outputs.h``.
``d_cosim`` maps the first node of each port to its most significant bit.
The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 62

   * - Port
     - Direction
     - Width
     - Bits, most significant first
   * - ``tdc_q``
     - in
     - 32
     - ``q31`` .. ``q0``
   * - ``control``
     - in
     - 28
     - ``ref_clk``, ``rst``, ``fb``, ``replica_fb``, ``comp_leads``,
       ``reg_write``, ``reg_address[5:0]``, ``reg_write_data[15:0]``
   * - ``read_data``
     - out
     - 16
     - ``reg_read_data[15:0]``
   * - ``pass``
     - out
     - 30
     - ``pass29`` .. ``pass0``
   * - ``code``
     - out
     - 25
     - ``div_n[4:0]``, ``seg[14:0]``, ``fine_code[4:0]``
   * - ``path``
     - out
     - 17
     - ``dco_enable``, ``div_rst``, ``tdc_hold``, ``replica_enable``,
       ``replica_div_rst``, ``arbiter_clear``, ``locked``, ``cal_fail``,
       ``mode[3:0]``, ``delay_select[4:0]``
   * - ``replica_pass``
     - out
     - 30
     - ``replica_pass[29:0]``
   * - ``replica_code``
     - out
     - 20
     - ``replica_seg[14:0]``, ``replica_fine_code[4:0]``

The table follows the order of the generated headers. The ``pass`` port
followed by the last 20 bits of ``code`` gives the DCO's code inputs in its
own port order.

5.2 Setup
---------

The library reads no file. A deck sets the logic up through the register
port, one write a REF cycle, and starts it warm (section 7.2), so that a
transistor run reaches tracking a few reference cycles after the write of
``run`` instead of tens of microseconds of band search and calibration. The
writes from reset are listed below, last the one that starts the logic.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Address
     - Word
   * - 0x10, 0x20, 0x30 + N - 8
     - alpha, beta and the FLL gain of the ratio, when the reset gains do not fit
   * - 0x01, 0x03, 0x04, 0x05
     - Ratio, guards, H and relock word, when their reset values do not fit
   * - 0x07, 0x09, 0x0A, 0x0B
     - X, X above, X below and the calibrated band to restore
   * - 0x08
     - Start code, K in bits 13:9 and F in bits 8:0
   * - 0x00
     - 0x0005, ``run`` and ``warm``

6. Verification
===============

The checks of the logic are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Content
   * - Icarus testbench (``tests/rtl/loop_logic_tb.sv``, run by ``tests/test_loop_logic.py``)
     - Known-answer cases: outputs known after reset, decode with
       bubbles, the code map with and without crossings (X = 511 from both band edges, K = 0 and K = 30
       under the largest correction, the calibrated band's own codes against the common X),
       the crossing aid against the same carry without it (a step of the target
       after the gear), the DCO word at every F and every K,
       the handover pulse of both signs, the filter's held cycles, geared steps, the gear
       change and its sign, and closed loops around a
       behavioural DCO (static error removed, locking across a band both
       ways, hysteresis in a guard gap, the runaway and the cycling over
       bands at X = 511 with crossings on and neither with them off, no wrap
       past either end of K)
   * - Cosimulation (``tests/test_cosim.py``)
     - ``build/cosim/cosim_top.so`` under ``d_cosim`` with digital sources
       only. Register writes and a warm start at N = 16 from (12, 500),
       checked edge by edge (mode, ``dco_enable``, ``div_rst``,
       ``tdc_hold``, the code word and the restored results read back),
       then eight REF cycles of tracking (two held, then late, early, zero,
       a carry, a hold inside the hysteresis, a borrow) with X = 200 and
       H = 8, checked
       against codes worked by hand after every cycle, with the common X,
       with the calibrated band's own codes, and with the crossing aid (an
       FLL gain of 256 turns a hold into a borrow and makes the handover
       pulse). Swapped gains, a flipped
       error sign, a carry that leaves out X or a borrow that ignores H each
       fail it.
   * - Synthesis (``scripts/logic_power.py`` with ``flow/synth_logic.ys``)
     - ``vertile_logic`` by Yosys onto sky130_fd_sc_hd at tt, then OpenSTA
       power at 50 MHz with every net toggling once in ten cycles (section
       7.11)

7. Acquisition and control
==========================

7.1 Design
----------

``vertile_logic`` wraps ``loop_logic`` with the blocks that bring the loop
into lock and keep it there: band search, the calibration sequencer, the
frequency-locked step, lock detection, the standby and restart sequencer,
the ratio table and the register block. It runs on REF, apart from the fb
edge counter of ``freq_count`` and the two arrival flags of
``cal_sequencer``, which are clocked by the fb of each counting path.

Whenever the loop does not track, ``loop_logic`` is held in its reset and
the code is loaded through ``coarse_start`` and ``fine_start``, so the DCO
word always comes from the one code register. The counter ratio is
launched on the falling edge of REF for every source, half a period before
the rising edge that loads a code. The TDC error is decoded again in
``vertile_logic`` and taken on the same falling edge as in ``loop_logic``.

7.2 Modes
---------

The sequencer of ``vertile_logic`` has the modes listed below. The mode is
read in the status register.

.. list-table::
   :header-rows: 1
   :widths: 8 16 76

   * - Code
     - Mode
     - Action
   * - 0
     - off
     - DCO parked, ratio table cleared. Setting ``run`` starts a cold
       start, or a warm start when ``warm`` is set.
   * - 1
     - wake
     - DCO and counter started from park, for band search
   * - 2
     - search
     - Band search at every ratio still pending, each result stored in the ratio table
   * - 3
     - calibrate
     - Main DCO handed to ``cal_sequencer``, both rings raced at the boundaries of the operating band
   * - 4
     - interpolate
     - Table entries of the ratios not searched filled in 1/N
   * - 5
     - restart
     - DCO parked for one cycle, then restarted on a REF edge from the held code
   * - 6
     - acquire
     - Frequency-locked step, until a pair of samples drifts by less than 2 TDC steps
   * - 7
     - track
     - PI loop of ``loop_logic``, lock detection and the fb count watch
   * - 8
     - standby
     - DCO parked, code held
   * - 9
     - change
     - One cycle: new N launched and the table code loaded

A cold start searches N = 8, N = 16 and the requested N, calibrates at the
band found for the requested N, interpolates the other ratios, restarts
the DCO aligned to REF and acquires. Calibration comes before the
frequency-locked step because it stops the main ring. Where no X exists,
every ratio not yet searched is searched instead of interpolated. A loss of
lock while tracking loads the present code into the frequency-locked step.
A second loss without lock in between, a loss where no X exists, a wrong
fb count and an acquisition that has not settled after 160 cycles all run
band search again at the present N, then restart and acquire.

A warm start takes the results of an earlier cold start instead of
running one, for example after the logic lost power while software kept
what it had read. Software writes X, X above, X below, the calibrated band
and the code read at lock to the addresses that report them (section
7.9), then sets ``run`` and ``warm`` together. On the edge after that
write the results take the restored values, ``cal_fail`` clears,
``cross_enable`` is set, the logic counts as calibrated, N is taken from
the ratio register and the held code becomes the restored code. The mode
goes straight to restart, and the relock of section 7.7 follows. The edges
are listed below, counted from the one that samples the write.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Edge
     - Mode after
     - Action
   * - 0
     - off
     - ``run`` and ``warm`` written
   * - 1
     - restart
     - Results, N and held code restored, ratio table cleared
   * - 2
     - restart
     - Restored code in the DCO word, ring parked
   * - 3
     - restart
     - Restart armed, N minus ``first_trim`` launched on the falling edge after it
   * - 4
     - acquire
     - ``dco_enable`` raised, ``div_rst`` and ``tdc_hold`` released,
       ``freq_lock`` loaded with the restored code, loss of lock blanked
   * - 5
     - acquire
     - First fb near this edge, sampled by the TDC

``freq_lock`` then acquires as after a relock (section 7.5). It skips the
sample taken at edge 4, so the samples of edges 5 and 6 make its first
pair, which it uses on edge 7. With both in range and a drift under 2
steps, the step is settled there and the mode turns to track on edge 8, the
case that ``tests/test_cosim.py`` runs. Otherwise it steps or pulls the
code until a pair settles, and after 160 cycles without settling it runs
band search at the present N. The ratio table is empty after a warm start,
so a later change to another ratio searches that ratio first.

7.3 Band search
---------------

``freq_count`` counts rising fb edges in a 10-bit counter clocked by fb
and passes it to REF in Gray code through two flops. A measurement sets a
code, waits 3 cycles and takes the difference of two counts 32 REF cycles
apart, 35 cycles in all. The DCO runs throughout, so the restart latency
does not enter the count.

The coarse search is a successive approximation on the number of slow
bands. It counts at the requested N with F = 511, and a band is slow when
it gives fewer than 32 edges. The band taken is the first that is not
slow. The fine search then counts at N = 4, where the target is 8 N edges,
on the 16 points F = 32 u + 16. The top point is tried first, and F is set
to 32 times the number of slow points (511 when all are slow). A band
that is slow by less than one count can pass as fast, so when every fine
point is slow and K is below 30, the band above is searched once. A search
takes 10 measurements (350 cycles, 7 us), or 11 with that retry.

One count of the coarse window is 3.1 % of the frequency, and one count of
the fine window is 1/(8 N), 1.6 % at N = 8 and 0.8 % at N = 16. The
frequency-locked step removes what is left.

7.4 Calibration sequencer
-------------------------

``cal_sequencer`` runs the two passes at each calibrated boundary as set
out in the calibration datasheet (section 4.2, Search), with X_start from
the register block. One comparison takes the steps below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cycle
     - Action
   * - 0
     - Codes set for both rings, counters and arbiter held in reset
   * - 1
     - Codes in both code registers
   * - 2
     - Counter resets and ``arbiter_clear`` released, rings still stopped
   * - 3
     - Both enables raised on one REF edge
   * - 4 and later
     - Each path sets its flag at its first retimed fb edge. Both rings
       stop once both flags are up. When both flags have passed two REF
       flops, ``comp_leads`` is taken, and stop and reset follow.

A comparison takes 7 cycles when both edges come within one REF period of
the start, and 1 more for each later period. The rings stop on the second
flag, before the faster path can give a second fb edge, because the
arbiter keeps the decision of the last pair of edges and fb at N = 4 is
high for only two DCO periods. A comparison in which either flag has not
arrived 8 cycles after the enables rose ends the calibration with
``cal_fail``.
So does a pass in which the moving path does not lead at code 511. Then X
stays 511 and ``cross_enable`` stays low. Otherwise X is the larger
boundary code plus G, at most 511, each calibrated boundary keeps the
larger of its two passes plus the near guard as X above or X below, and ``cross_enable`` is
set. A failed calibration leaves X above and X below at 511 as well.

7.5 Frequency-locked step
-------------------------

A code set by ``freq_lock`` reaches the code register one REF edge later,
and the ring runs at it about 4.3 ns after that edge (transistor loop run
at tt), a fifth of the fb interval that follows. The samples of the second
and third edges after a change are therefore the first pair to measure the
new code alone, and the step falls on the fourth edge. Each such pair in
range steps the code in force by the drift times the FLL gain (1/256 code
per TDC step of drift a cycle). The step is settled when the drift is under
2 steps, and the loop then tracks from that code.

A saturated sample has no drift to give, so it steers by its sign. Once
three samples in a row are saturated on one side, the last of them taken
under the code in force, the code is pulled by four steps of drift a cycle
(4 times the FLL gain) towards the phase, without changing the estimate,
and the pull is kept until a pair in range has measured the pulled code. A
phase that crosses the TDC range therefore still gives one frequency step.
The wait of three samples keeps a phase that is still coming back from the
drift of the old code from being pulled away from the frequency just
measured. A pull that leaves the phase saturated on the same side for six
cycles was too small, so the estimate is moved to the pulled code and the
pull is repeated from there. A load starts the ring at its own code, so
only its first sample is dropped, because a restarted ring has given no fb
edge at that strobe, and the first pair is that of the second and third
samples.

7.6 Lock detection
------------------

Lock is declared after 32 consecutive cycles with the error within 2 TDC
steps. Loss is reported after 8 consecutive cycles at full scale (error
16 or -16). A restart and a ratio change blank the loss count for the 32
cycles that follow. While tracking, the fb count of every 32 cycles must
be 31 to 33, because a ring at a multiple of the target frequency puts an
fb edge near every REF edge and can hold the TDC in range. The lock flag
rises only after the first such window has passed, since the handover
pulse can hold the phase in range from the first cycle and the lock count
would otherwise be met on the same edge as the first window.

7.7 Standby and relock
----------------------

In standby the code is held, ``dco_enable`` is low, ``div_rst`` holds the
counter in reset and ``tdc_hold`` is high. A standby request is taken in
the track mode. When it is cleared, the restart sequence runs as below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Edge
     - Action
   * - falling before r
     - N minus ``first_trim`` launched to the counter
   * - rising r
     - ``dco_enable`` raised and ``div_rst`` released, from the held code
   * - falling after r
     - N launched, ahead of the first terminal count
   * - rising r + 1
     - First fb near this edge, sampled by the TDC

``dco_enable`` passes an analog delay line set by ``delay_select``, which
changes only while the ring is stopped. Together with the trim of the
first count in whole DCO periods, it sets the first fb inside the TDC
range. Its 31 steps must span one DCO period at 400 MHz (2.5 ns), and one
step must stay well under the TDC range of 0.96 ns. ``enable_delay`` and
``first_trim`` are register settings, to be set from the restart latency
of the corner. The frequency-locked step then presets the code from the
drift between the first two samples, and loss of lock is blanked.

7.8 Ratio change and table
--------------------------

A new ratio written while tracking is applied in one cycle of the change
mode. The new N is launched on the falling edge of that cycle and the
table code is loaded on the next rising edge, so both act from the same
reference cycle. The frequency-locked step and tracking follow, with loss
of lock blanked. The code of the present ratio is stored in the table
when lock is declared and again before a change or standby. A ratio with
no entry is searched first.

The table holds one code for each N from 8 to 16. After calibration, each
ratio not searched takes the code value c = K (512 - X) + F interpolated
between the codes of N = 8 and N = 16 with the weight (2N - 16)/N, since
the period is close to linear in c and equal to 20 ns / N. c is then
divided back into (K, F) with F at or above X, one quotient bit a cycle.
The weights, in units of 1/256, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 11 11 11 11 11 11 14

   * - N
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - Weight
     - 57
     - 102
     - 140
     - 171
     - 197
     - 219
     - 239

7.9 Register map
----------------

The register block has a plain synchronous interface: a word is written on
the rising edge of REF while ``reg_write`` is high, and ``reg_read_data``
follows ``reg_address`` in the same cycle. Addresses are 6 bits and words
16 bits. The registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 10 54

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0x00
     - CONTROL
     - 0, 1, 2
     - 0, 0, 0
     - ``run`` (start on setting, off on clearing), ``standby``, ``warm``
       (the start is a warm start, section 7.2)
   * - 0x01
     - RATIO
     - 4:0
     - 16
     - Requested N. A write outside 8 to 16 is ignored.
   * - 0x02
     - X_START
     - 8:0
     - 192
     - First code of each calibration pass
   * - 0x03
     - GUARD
     - 5:0, 13:8
     - 40, 20
     - G, added to the larger boundary code for the common X, and the near
       guard, added to the larger pass of each calibrated boundary
   * - 0x04
     - HYSTERESIS
     - 8:0
     - 80
     - H of the code map, to exceed the guard of any boundary crossed
   * - 0x05
     - RELOCK
     - 4:0, 9:8
     - 0, 0
     - ``enable_delay`` (delay line select), ``first_trim`` (DCO periods)
   * - 0x06
     - STATUS
     - 0, 1, 2, 7:4
     - read only
     - ``locked``, ``cal_fail``, ``cross_enable``, mode (section 7.2)
   * - 0x07
     - X_CODE
     - 8:0
     - 511
     - Read: X in force. Write: X to restore.
   * - 0x08
     - CODE
     - 13:9, 8:0
     - 0, 0
     - Read: K and F of the loop state. Write: code to restore.
   * - 0x09
     - X_ABOVE
     - 8:0
     - 511
     - Read: own code of the calibrated band's boundary above (511 where
       none). Write: X above to restore.
   * - 0x0A
     - X_BELOW
     - 8:0
     - 511
     - Read: own code of the calibrated band's boundary below (511 where
       none). Write: X below to restore.
   * - 0x0B
     - CAL_BAND
     - 4:0
     - 0
     - Read: calibrated band. Write: band to restore.
   * - 0x10 + N - 8
     - ALPHA[N]
     - 11:0
     - 2419 / N
     - Proportional gain at N, 1/256 code per TDC step
   * - 0x20 + N - 8
     - BETA[N]
     - 11:0
     - 84 / N
     - Integral gain at N
   * - 0x30 + N - 8
     - FLL[N]
     - 11:0
     - 11520 / N
     - FLL gain at N, 1/256 code per TDC step of drift a cycle

The reset gains are rounded to the nearest integer. They hold the loop
gain alpha N dT / dTDC at 0.21 and the FLL gain at dTDC / (N dT) for
dTDC / dT = 45, with beta / alpha = 128 / 3680. The ratio comes from the
transistor fits of the TDC step and the DCO fine step, which give 45.3 at
tt, 50.5 at ss_hot and 44.5 at ff_cold. Other addresses read 0.

7.10 Ports
----------

The ports of ``vertile_logic`` are listed below. Widths are in bits.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 54

   * - Port
     - Direction
     - Width
     - Function
   * - ``ref_clk``, ``rst``
     - in
     - 1
     - REF, and synchronous reset
   * - ``reg_write``, ``reg_address``, ``reg_write_data``
     - in
     - 1, 6, 16
     - Register write
   * - ``reg_read_data``
     - out
     - 16
     - Register read, section 7.9
   * - ``tdc_q``
     - in
     - 32
     - TDC word
   * - ``fb``
     - in
     - 1
     - Retimed fb of the main counting path
   * - ``pass``, ``seg``, ``fine_code``
     - out
     - 30, 15, 5
     - Main DCO code word (section 2.2)
   * - ``dco_enable``
     - out
     - 1
     - Main DCO enable, into the delay line
   * - ``delay_select``
     - out
     - 5
     - Delay line select, 0 during calibration
   * - ``div_n``, ``div_rst``
     - out
     - 5, 1
     - Main counter ratio (falling edge of REF) and reset
   * - ``tdc_hold``
     - out
     - 1
     - High while the DCO is parked, apart from calibration
   * - ``replica_fb``, ``comp_leads``
     - in
     - 1, 1
     - Retimed fb of the replica path, and the arbiter decision
   * - ``replica_pass``, ``replica_seg``, ``replica_fine_code``
     - out
     - 30, 15, 5
     - Replica code word
   * - ``replica_enable``, ``replica_div_rst``
     - out
     - 1, 1
     - Replica enable and counter reset (the replica counter runs at N = 4)
   * - ``arbiter_clear``
     - out
     - 1
     - Arbiter clear
   * - ``locked``, ``cal_fail``, ``mode``
     - out
     - 1, 1, 4
     - Status

``main_enable`` and ``replica_enable`` of a comparison are gated
asynchronously by the arrival flags, and the flags are cleared
asynchronously by the REF-domain counter reset. These paths are exempt
from REF timing.

7.11 Verification
-----------------

Every block has an Icarus testbench in ``tests/rtl/``, which
``tests/test_logic_blocks.py`` compiles and runs. A bench passes when it
prints ``PASS`` and ``failures = 0`` and no error or ``FAIL`` line. The
DCO, counter, TDC and arbiter are behavioural stand-ins
(``tests/rtl/path_standin.sv``): period(K, F) = slow(K) - F times the fine
step, the k-th rising edge k periods after the start delay, fb set at the
n-th edge and cleared at n/2, and a 30 ps TDC step with zero error when
fb rises 20 ps after REF. The benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Testbench
     - Cases
   * - ``band_search_tb``
     - Codes and cycle counts at N = 16, 8 and 12, the retry in the band
       above, targets beyond band 30 and below band 0, a ring twice too
       fast, and the counter ratio of each phase. Each expected code comes
       from the stand-in's ideal counts, with every point of the search at
       least one count from its target.
   * - ``cal_sequencer_tb``
     - X at the band of N = 8 with the boundary above larger and with the
       boundary below larger, a path offset of each sign (mean
       unchanged), K = 30 and K = 0 with one boundary, judged edges 15 ns
       after the start, G = 15, no X, a dead replica (timeout after 11
       cycles) and recovery, with the number of comparisons, exactly one fb
       edge of each path per comparison, and no decision read before both
       edges. Restored results taken in one edge after a failed
       calibration, reset winning over a restore, and a calibration after it.
   * - ``freq_lock_tb``
     - Steps for drifts of +4, -4, +1, -1 and +2, a carry and a borrow
       through X, crossings off, the pull of a saturated sample of each
       sign and its release, a pull repeated after six saturated cycles on
       one side, saturation in the stepping slot, one step every third edge,
       and hold while disabled
   * - ``lock_detect_tb``
     - Lock on the 32nd cycle at +2 and -2 and not on the 31st, restart of
       the count at +3 and -3, loss on the 8th saturated cycle of each sign
       and not the 7th, blanking for 32 cycles, loss before lock, and
       disable
   * - ``standby_tb``
     - Park and restart cycle by cycle, N minus the trim and N on their
       falling edges, the delay select held while running, and no restart
       while park is high
   * - ``ratio_change_tb``
     - Interpolated codes at N = 9 to 15 worked by hand, a visited ratio
       kept, codes below X in band 0, no interpolation without both end
       codes, the busy time, and the falling-edge launch
   * - ``registers_tb``
     - Reset values, every setting, the warm bit, restore writes that leave
       the live reads of their addresses, the calibrated band read, ratio
       writes in and out of range, the gain table and the gains of the
       selected ratio
   * - ``vertile_logic_tb``
     - Whole logic: outputs known in and after reset and after a reset
       while tracking, cold start at N = 16 (searched codes, X = 182,
       lock), ratio changes to 15, 9 and 16 (N launched 10 ns before the
       code, within 0.5 % after 1.5 us, lock again), standby (code held,
       ring stopped), relock with the ring 1 % slow and 1 % fast (first
       sample in range, lock within 2 us), a restart latency 1 ns longer
       met by the delay select, a ring that turns twice as fast
       while tracking (caught by the fb count, band search, lock), a warm
       start from the results and code read after the cold start (results
       restored on edge 1, ``dco_enable`` raised and the counter released on
       edge 4, acquire then track, lock within 2 us with no search or
       calibration), ``run`` without ``warm`` starting cold whatever the
       restore registers hold, and a cold start where no X exists
       (cal_fail, crossings off, every ratio searched, lock, and loss of
       lock going straight to band search)

The figures of ``vertile_logic_tb`` are listed below, each counted from
the register write to the rise of ``locked``, as the bench prints them.
They come from the behavioural stand-ins, with the relock delay set to 13
steps of 80 ps and a trim of one period, and not from the schematic or the
model. The bench runs with the reset gains, sized for dTDC / dT = 45,
while the stand-ins have 30 ps / 0.45 ps = 66.7, so its loop gain is 0.14
and not 0.21. Times are REF cycles of 20 ns.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Cycles
     - Time (us)
   * - Cold start at N = 16
     - 1037
     - 20.7
   * - Ratio change 16 to 15
     - 79
     - 1.58
   * - Ratio change 15 to 9
     - 110
     - 2.20
   * - Relock, ring 1 % slow
     - 67
     - 1.34
   * - Relock, ring 1 % fast
     - 64
     - 1.28
   * - Relock, restart latency 1 ns longer, delay select 1
     - 42
     - 0.84
   * - Warm start from the cold start's results
     - 42
     - 0.84
   * - Cold start where no X exists
     - 3334
     - 66.7

Lock here is the lock flag, 32 cycles within 2 TDC steps (60 ps). The
first sample after a relock was 6 steps off with the ring 1 % off, 2
steps off with the longer latency and 0 after the warm start. ``python3
-m pytest -q tests/test_logic_blocks.py`` runs all eight benches in about
3 s of CPU. Each of 15 single changes to the RTL (among them an arbiter
read before both edges, X from one pass, no stop on the second flag, N
launched on the rising edge, no trim, no fb count watch and a pull that
never engages) made at least one bench fail.

``python3 scripts/logic_power.py build/work/logic/power`` synthesises
``vertile_logic`` (every file of ``rtl/`` but the cosimulation wrapper)
onto sky130_fd_sc_hd at tt with ``flow/synth_logic.ys`` and reports its
OpenSTA power from ``flow/logic_power.tcl``. REF is a 50 MHz clock, and fb
and the replica fb, which clock the fb counter and the two arrival flags,
are given 50 MHz as well (800 MHz / 16 in lock). The run stops when a flop
is left outside every clock. Every net toggles once in ten cycles. With the handover pulse,
the gear and the lock qualifier the run gave 11371 cells, of which 1270 are
flops (21 of them in the fb clock domains), 93749 um2 and 3.92 mW. Before
them it gave 10440 cells, 1226 flops, 88589 um2 and 3.75 mW, 77 % of it in
the flops. The synthesis takes about 10 s. These figures come from the
synthesised netlist, without placement or wiring.

8. Loop model and logic bench
=============================

8.1 Model
---------

The loop model in ``model/`` closes ``vertile_logic`` around real-number
SystemVerilog models of the analog blocks, and ``vertile_model`` holds
them all. Each block model follows the equation listed below. Times are
in ps.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Model
     - Law
   * - ``dco_model``
     - P(K, F) = P0(K) - (P0(K) - P511(K)) w(F) / w(511), with w(F) = F + e
       floor(F / 32), from a table of P0 and P511 for each band. The
       first rising edge comes the enable gate plus P / 2 after the
       enable, and the ring stops low. A new code word is taken the code
       take after it is presented. A word that is unknown or not a
       thermometer code is counted and runs the ring at (0, 0).
   * - ``divider_model``
     - Output high at the terminal count and low at count N / 2. N is
       taken at the release of reset and at every terminal count.
   * - ``retime_model``
     - fb follows the counter output one DCO edge later, delayed by the
       divider latency.
   * - ``tdc_model``
     - Code c holds the leads of fb over REF from edge c to edge c + 1.
       Code 16 is centred on the offset, and the widths alternate between
       the narrowest and the widest code width of the bench, even codes
       wide. fb low at the strobe, or a held line, reads 0.
   * - ``arbiter_model``
     - ``comp_leads`` is set when the replica fb rose before the main fb
       by more than the offset.
   * - Delay line
     - ``dco_enable`` reaches the ring ``delay_select`` steps later.

The segment excess e gives the largest fine step of the bench at the
segment edge where the bench found it, so that a step into a segment is
1 + e binary steps. The fine gain of a band is (P0 - P511) / 511.

8.2 Parameters
--------------

``scripts/model_params.py`` reads ``tests/cases/model_tt.txt``, completes
the band table and writes the plain file that the models load. The
figures were typed from the schematic runs listed below, all at tt.

.. list-table::
   :header-rows: 1
   :widths: 36 22 42

   * - Parameter
     - Value
     - Source
   * - P0 and P511, bands 17 to 30
     - 3093.1 to 1034.3 ps and 2777.5 to 765.6 ps
     - bench ``dco``
   * - Lowest and highest frequency
     - 174.29 and 1306.21 MHz
     - bench ``dco``
   * - Largest fine step
     - 1.8716 ps at (27, 127)
     - bench ``dco``
   * - TDC step, offset
     - 27.0948 ps, -1.459 ps
     - bench ``tdc``
   * - Narrowest and widest TDC code
     - 18.203 and 36.406 ps
     - bench ``tdc``
   * - Divider latency
     - 249 ps
     - fit run of bench ``loop``
   * - Code take
     - 4300 ps
     - first cycles of the transistor loop run of bench ``loop`` (run
       loop_tt4)
   * - Enable gate, delay step, replica offset
     - 30 ps, 80 ps, 0 ps
     - not measured, plan values

Bands 0 to 16 were not measured. They are filled in on a straight line
from band 0 at the lowest frequency to band 17, each with the fine range of
band 17. The register gains are set for each N from the fine gain of the
band that holds 20 ns / N at the loop gain of 0.21, and the relock word
from the delay select and trim that put the first fb nearest zero lead.

One case runs the model at ss_hot from ``tests/cases/model_ss_hot.txt``.
Its bands 22 to 29 reproduce the staircase that bench ``dco_cal`` timed at
ss_hot in the CI run at commit 4105410: P511 is the staircase's P(K, 511),
and P0 is solved so that the law gives the staircase's P(K + 1, X) at the
X used on each boundary. Band 30 and the lowest and highest frequency come
from bench ``dco`` in the same run, and the TDC step is 34.81 ps from bench
``tdc``. The segment excess, the TDC offset and the timing figures are
those of tt, and the TDC code widths are those of tt scaled to the step.
The file's comments give the source of every figure.

8.3 Assertions
--------------

The model checks the logic with the assertions listed below. Each failure
is printed and counted, and the bench fails every case in which one fired.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Assertion
     - Rule
   * - monotonic
     - P(K + 1, X) is at most P(K, 511) at both boundaries of the
       calibrated band when ``cross_enable`` rises, and at the boundary of
       every band crossing made in acquisition or tracking
   * - no crossing
     - No change of K in acquisition or tracking while ``cross_enable`` is
       low, and never more than one band a cycle
   * - fb count
     - N DCO edges between consecutive fb edges that both came while
       locked and tracking, with N the ratio in force and not the ratio
       sent to the counter
   * - code range
     - Every code word known and a thermometer code out of reset, X known,
       and every counter ratio from 4 to 16

8.4 Logic bench
---------------

Bench ``logic`` runs ``python3 scripts/logic_bench.py cases reset``. Its
part ``cases`` runs ``tests/model/logic_bench_tb.sv`` with the model at tt,
and at ss_hot for one case. Every case starts with a reset and register
writes of the gains and the relock word of its corner, and counts as a miss
if a check or an assertion fails. The bench prints ``cases`` and
``failures``, and the name of every missed case. A case that misses stays
in the bench. A case that misses with the present logic and is not yet
repaired is listed, with its reason, in
``LISTED_MISSES`` of the bench script: it is still run and printed as a
listed miss (figure ``listed_misses``) and does not count in
``failures``, and it counts as a failure again once it passes or does not
run, so that it must leave the list. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Checks
   * - ``cold_start_n8``, ``_n12``, ``_n16``
     - Lock, X within one code of the model's own boundary code plus G,
       frequency within 0.2 % and error within 2 TDC steps 40 cycles later
   * - ``ratio_8_to_9``, ``ratio_9_to_8``, ``ratio_16_to_15``, ``ratio_15_to_16``
     - From a cold start at the first ratio: within 0.5 % 1.5 us after the
       write, lock again at the new ratio within 200 cycles, no band search
   * - ``relock_n9_slow``, ``relock_n9_fast``
     - At the ratio whose relock word leaves the largest residue, the ring
       made 1 % slow and then 1 % fast in standby: first sample inside the
       TDC range, error within 200 ps 2 us after the restart, lock flag
       within 2 us, no band search
   * - ``warm_start_crossing``
     - The calibration of a cold start at N = 16 restored by a warm start,
       with the code 3 codes above the borrow threshold of the band above
       the lock band and the enable delay lengthened to put the first fb
       about 200 ps late, as the transistor loop bench starts: tracking,
       one crossing into the lock band, error within 3 TDC steps over
       cycles 20 to 24 after the run write, no band search
   * - ``loss_and_recovery``
     - Ring 5 % fast at once while locked at N = 16: loss reported, lock
       again within 0.2 %
   * - ``no_x``
     - Bands 28 to 30 made slower than band 27, so no X exists at N = 16:
       ``cal_fail``, X = 511, ``cross_enable`` low, lock inside band 27, no
       crossing in 100 cycles of tracking
   * - ``crossings_k30``, ``crossings_k0``
     - Ring scaled so that the target lies in band 30 (N = 16) or band 1
       (N = 8) near X. A drift of 8 % (5 %) and back must borrow and carry
       while lock holds, and a drift past the end of the range must hold
       the code at (30, 511) or (0, 0) with no wrap
   * - ``ss_hot_hole_k26``
     - Model at ss_hot, ring scaled so that the target of N = 11 lies
       mid-way between P(27, 258) and P(26, 511), the gap that X = 294 and
       H = 36 left at boundary 26 in the CI run at commit 4105410. The target of N = 16 must then lie in
       band 29. Cold start at N = 16 calibrated at band 29, ratio change to
       N = 11 with no band search, lock, then 400 cycles of tracking with
       lock held and no band change over the last 64

The figures below come from a run of ``python3 scripts/logic_bench.py
cases`` on the change that brought the handover pulse and the gear into
``loop_logic``, made on the model and not on the schematic. The relock
cases ran at N = 9, with a delay select of 10, a trim of one period and a
residue of 32.1 ps. Times are REF cycles of 20 ns, counted from the
register write. The frequency error at 1.5 us is the period of that
instant against the target, so it holds the loop's own wander.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Case
     - Result
     - Figures
   * - ``cold_start_n8``
     - pass
     - Lock after 1193 cycles at (19, 454), X = 301
   * - ``cold_start_n12``
     - pass
     - Lock after 1561 cycles at (25, 283), X = 290
   * - ``cold_start_n16``
     - pass
     - Lock after 1116 cycles at (27, 456), X = 283
   * - ``ratio_8_to_9``
     - pass
     - 0.039 % slow at 1.5 us, lock flag after 65 cycles
   * - ``ratio_9_to_8``
     - pass
     - 0.020 % slow at 1.5 us, lock flag after 46 cycles
   * - ``ratio_16_to_15``
     - pass
     - 0.016 % fast at 1.5 us, lock flag after 71 cycles
   * - ``ratio_15_to_16``
     - pass
     - 0.008 % slow at 1.5 us, lock flag after 56 cycles
   * - ``relock_n9_slow``
     - pass
     - First sample +6 steps, 1 step (27 ps) at 2 us, lock flag after 57 cycles
   * - ``relock_n9_fast``
     - pass
     - First sample -8 steps, 0 ps at 2 us, lock flag after 82 cycles
   * - ``warm_start_crossing``
     - listed miss
     - Start (28, 188), one crossing into band 27, tracking, but 8 TDC
       steps over cycles 20 to 24 (``doc/failures.rst``, entry 66). The
       handover came at cycle 19 with the phase 8 steps late, and the
       pulse brought it to 2 steps by cycle 24.
   * - ``loss_and_recovery``
     - pass
     - Lock again 607 cycles after the step, through one band search
   * - ``no_x``
     - pass
     - Lock after 3398 cycles at (27, 456)
   * - ``crossings_k30``
     - pass
     - Lock at (30, 275), one borrow and one carry, largest error 5 steps
   * - ``crossings_k0``
     - pass
     - Lock at (1, 367), one borrow and one carry, largest error 7 steps

Case ``ss_hot_hole_k26`` was added after that run. It passed in a run of
``python3 scripts/logic_bench.py cases`` on the change that moved its
calibration to band 29. The ring ran at 0.9663 of its speed, which put the
target of N = 11 at 1756.9 ps of the model, inside the 31.6 ps gap between
1741.1 and 1772.7 ps, and the target of N = 16 in band 29 (1550.8 to
1197.8 ps of the scaled model). The cold start at N = 16 locked after 1097
cycles at (29, 435). Calibration took band 29 and, with G = 40, found
x_code = 246, x_above = 241 and x_below = 214. Boundary 26 lies three
bands below the calibrated band and takes x_code. The table code
interpolated for N = 11 was (26, 505). After the ratio write, the
frequency-locked step carried once across boundary 26, and the lock flag
rose 60 cycles after the write with the code at (27, 237). The code stayed
there for 400 cycles with no borrow or carry. With X = 246 and H = 80,
P(26, 511) - P(27, X - H) is -34.0 ps and no gap remains. With X = 294 and
H = 36 it is 31.6 ps (local run of ``scripts/logic_bench.py cases``).

Before the repeated pull of section 7.5, ``ratio_8_to_9`` missed. The code
interpolated for N = 9 was 0.77 % slow, one pull of four steps of drift
left the phase saturated, and the acquisition ran into band search after
160 cycles.

8.5 Reset test
--------------

Part ``reset`` of the bench runs ``tests/model/logic_reset_tb.sv`` with
``vertile_logic`` alone, nine times from power-up. Seed 0 leaves every
flop unknown, as Icarus starts it. Seeds 1 to 8 write fixed random words
into every flop through a VPI task (``tests/model/deposit.c``), because a
procedural write to an enum needs a cast. The flops are the targets of
nonblocking writes in the RTL. Reset is held for two REF edges, then the
logic idles for 20 cycles and runs 1500 cycles of a cold start, with fixed
fb edges on both paths. Every output is sampled after each REF edge, and
``reg_read_data`` at all 64 addresses.

An output counts as unknown for a seed when it holds an x or z bit, or
when it differs from the same sample of seed 0, because an output that
depends on the power-up contents is unknown in the chip. The bench prints
``reset_unknowns``, the number of such pairs of seed and output. The run
above gave 0. A flop left out of reset, an output left floating and a reset
that depends on the old contents each made ``tests/test_logic_bench.py``
count unknowns.

``python3 -m pytest -q tests/test_logic_bench.py tests/test_model.py
tests/test_model_params.py`` tests the log reading, the flop list, the
block models and the parameter file. The whole bench takes about 13 s of
CPU.
