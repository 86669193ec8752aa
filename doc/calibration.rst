.. ---------------------------------------------------------------------------
.. calibration.rst: arbiter, replica and compensation calibration
.. ---------------------------------------------------------------------------

=====================================
vertile compensation calibration
=====================================

1. Design
=========

The compensation code X is the smallest fine code at which period(K+1, X)
is at most period(K, 511). It is measured on silicon by racing the main DCO
against a replica built from the same leaves. Both oscillators are stopped,
their counters are reset, and both are started together on a REF edge. Each
counting path divides by 4 and retimes its output to its own DCO edge, and
``cal_arbiter`` reports which retimed fb rose first. One comparison takes
one REF cycle, and the codes of the next comparison follow from its
decision.

A search runs in two passes at each calibrated boundary. In the first pass
the main DCO holds (K, 511) and the replica moves through (K+1, x), and X1
is the smallest x at which the replica leads. In the second pass the roles
are swapped and X2 is found the same way. The boundary code is the mean of
X1 and X2, rounded up. The mean cancels the first-order offsets between the
rings, the counting paths and the arbiter, because each offset moves the
two passes in opposite directions. The boundary above the operating band
and the one below it are calibrated where they exist (in band 30 only the
one below). Each of the two keeps its own code, the larger of its two
passes plus a near guard, and every other boundary takes the common X, the
larger boundary code plus a guard G. Where the moving path never leads in a pass,
no X exists.

The boundary from band 29 into band 30 is left out of the common X where
band 29 is the operating band and its boundary below was calibrated. At
ss_hot that boundary needs about 40 codes more than any other, and in the
CI run at commit 4105410 it set a common X of 294 where the boundary below
gave 209, so the boundaries it served dropped the period by up to 57 ps
and left holes (``doc/failures.rst``, failure 70). It still keeps its own
code.

The code map holds a band down to X - H before it borrows, with H = 80
codes. A boundary leaves a hole, a span of periods with no code, where
(K+1, X - H) runs faster than (K, 511), that is where X exceeds the
boundary's own ideal code by more than H. Over the corners and mismatch
samples of the CI run at commit 4105410 that excess reached about 50 codes
with G = 28.

The two guards differ because they cover different errors. The near guard
covers the calibration's own error at a boundary that was judged, mostly
the difference of the start delays over the four judged periods. G also
covers boundaries that were never judged, whose overlap differs from the
calibrated ones with the parity of K and with mismatch. A crossing lands up
to its guard faster than the loop ran, so the guard sets the phase step of
every crossing the loop makes near its operating band, and there the small
near guard applies.

2. Arbiter
==========

2.1 Ports
---------

The ports of ``cal_arbiter`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - ``base_clk``
     - in
     - Retimed fb of the main counting path
   * - ``comp_clk``
     - in
     - Retimed fb of the replica counting path
   * - ``clear``
     - in
     - High resets the decision before the next comparison
   * - ``comp_leads``
     - out
     - 1 when the last rising edge of ``comp_clk`` came before that of ``base_clk``
   * - ``VDD``, ``VSS``
     - supply
     - 1.8 V supply and ground

2.2 Circuit
-----------

The arbiter contains two sense-amplifier flip-flops. Flop A is clocked by
``base_clk`` and compares ``comp_clk`` against ``base_clk`` itself, so it
answers whether ``comp_clk`` was already higher when ``base_clk`` rose.
Flop B is its mirror, clocked by ``comp_clk``. Because each flop takes its
own clock as the reference input, the two edges are compared as voltages on
equal ramps and the decision point does not depend on a setup time. A plain
master-slave flop would need a matched delay of about 55 ps in its clock to
cancel its setup time, and that delay did not track the setup time at
ss_hot. The own-clock input device is 0.88 um against 1.0 um on the other
input, which cancels the coupling of the tail gate into the reference side.

Because the edges are compared as voltages, an input with a slower edge
reads as late. Both inputs must therefore carry equal loads. With the TDC
front on the main fb alone, the decision point moved by about 25 ps against
the mid-supply crossings in the first run of bench dco_cal at tt. At the top
level the two inputs are not equally loaded (section 3).

Each sense amplifier feeds a NAND hold latch, so a decision survives while
both clocks are low and the DCOs are stopped. A later pair of edges
overwrites it, so the decision always belongs to the last edges before the
stop. ``clear`` reaches the latches through three inverter delays and
forces both to 0. Flop B drives an unused output inverter (``base_leads``)
so that both flops and both clock pins carry equal loads. Its state is read
by the arbiter testbench.

2.3 Figures
-----------

The offset is the lead of ``comp_clk`` over ``base_clk`` at the pins where
``comp_leads`` changes. The dead zone is the width of the lead range where
the two flops do not name exactly one winner. Both come from a sweep of the
lead from -8 to +8 ps in 0.25 ps steps, with far points at 30, 100 and 300
ps of either sign, and the clocks driven through two kit inverters each. A
fifth run makes four decisions (+20, -20, +2 and -2 ps) with ``clear``
between them. The table below gives the schematic figures of bench
``arbiter`` (``signoff sim``, one run a corner, about 1.5 minutes a run).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``arbiter_offset_ps``
     - -0.12
     - 0.12
     - 0.12
   * - ``arbiter_deadzone_ps``
     - 0.24
     - 0.24
     - 0.24
   * - ``arbiter_sequence_errors``
     - 0
     - 0
     - 0

The figures are at the resolution of the sweep (0.25 ps). The specification
of the block is an offset and a dead zone under 5 ps each.

3. Replica
==========

``spice/replica.spice`` holds a second ``dco`` with its own ``div_tspc`` and
``retime_flop``, wired exactly as the main counting path, so the two paths
differ only by mismatch and by their loads. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - ``en``
     - in
     - Enable of the replica DCO, low stops it at a known state
   * - ``load``
     - in
     - Code load edge, as in ``dco``
   * - ``pass29`` to ``pass0``
     - in
     - Coarse thermometer code, as in ``dco``
   * - ``seg14`` to ``seg0``, ``fine4`` to ``fine0``
     - in
     - Fine code, as in ``dco``
   * - ``rst``
     - in
     - High holds the replica counter in reset with fb low
   * - ``n4`` to ``n0``
     - in
     - Counter ratio, 4 during calibration
   * - ``fb``
     - out
     - Retimed counter output, to ``comp_clk`` of the arbiter
   * - ``VDD``, ``VSS``
     - supply
     - 1.8 V supply and ground

The replica output drives an unloaded ``clk_buffer``, so its DCO sees the
same load as the main DCO. The 150 fF of the main clock spine sits behind
the buffer and does not reach the ring. The replica fb drives ``comp_clk``
and two ``tdc_delay`` elements of its own. The main fb drives ``base_clk``
and the ``fb`` pin of the TDC, whose input is a ``tdc_split`` (TDC
datasheet, section 2). The two ``tdc_delay`` dummies do not match that
input, so the arbiter reads the replica edge late by about 25 ps, the
figure that section 2.2 gives for the TDC front alone. The mean of the two
passes cancels this offset, so the boundary codes and the common X do not
carry it. X above and X below take the larger pass, so they come out high
by it.

4. Calibration sequence
=======================

4.1 One comparison
------------------

A comparison starts from rest with both DCOs stopped, both counters in
reset and the arbiter cleared. Its steps are:

1. Both codes are set while both rings are stopped.
2. Both counter resets and ``clear`` are released 0.2 ns before the start.
3. Both enables rise together.
4. The enables fall half a period of the slower path after its judged fb
   edge is expected, and 0.1 ns more.
5. ``comp_leads`` is read, and the counters and arbiter are reset.

Where ``comp_leads`` is still between a third and two thirds of the supply
at the stop, the arbiter was given a lead of well under a picosecond and is
still resolving. The comparison is then run again with the stop 1.5 periods
later, which is still ahead of the next fb edge, as the sequencer reads the
arbiter a REF cycle after the start.

The arbiter judges the first retimed fb edge of each path, which comes one
start delay and four periods after the enable. fb is high for only two DCO
periods at a ratio of 4, and the hold latch keeps the last decision, so the
paths must be stopped before a second fb edge arrives. Judging a later edge
aliases once the two periods differ by more than about 12 %. A comparison
lasts about 7 ns at the band holding 800 MHz.

A code set while a ring is stopped waits in the master latches of the code
flops and reaches the ring at the first ring edge after the start. The
first traversal after a start therefore runs at the previous code. A
sequencer that moves the code by one step a comparison sees this as a shift
of well under a code, but a jump of many codes, such as the swap of roles
between two passes, moves the judged edge by up to half the period
difference of the two codes.

The start delay (from the enable to the first ring edge) can differ between
band K at F = 511 and band K+1 at the same period, and the two passes do
not cancel it, because it belongs to the codes and not to the rings. The
calibrated X is therefore the code at which the first fb edges meet, not
the code at which the periods meet. The boundary change at the calibrated
boundaries (section 5.2) shows the gap between the two, and the bench
prints the start delay difference that causes it.

The first period after a start is longer than the later ones where F is
below 511, and it is not where F = 511. In the tt run ``cal_tt2`` (section
6) the main DCO ran 1395.5 ps and then 1378 to 1385 ps at (27, 252), and
1381 to 1387 ps throughout at (26, 511). The race time is therefore not
straight in F between F = 0 and F = 511, and it steps by up to 25 ps at a
segment carry (255 to 256 in band 27 at tt), about ten times the lead that
one code gives elsewhere.

4.2 Search
----------

Each pass starts at X_start. The code steps down while the moving path
leads, else up until it leads, and the result is the lowest code at which
it leads, found where a leading code lies one above a lagging one. A pass
in which the moving path never leads up to code 511 finds nothing, and then
no X exists. The settings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Setting
     - Value
     - Meaning
   * - X_start
     - see section 5.2
     - First code of each pass
   * - Counter ratio
     - 4
     - n of both counters during a comparison
   * - Judged edge
     - 1
     - Retimed fb edge that the arbiter judges
   * - G
     - 40
     - Guard added to the larger boundary code for the common X
   * - Near guard
     - 20
     - Guard added to the larger pass of each calibrated boundary

The common X serves every boundary from 400 MHz up except the two that
were calibrated. In a tt run with G = 4 (``cal_tt2``) the boundaries with K
even needed more X the lower they lay (boundary changes of -4.6, -2.7, -0.5
and +3.1 ps at K = 26, 24, 22 and 20). G = 20 then left mismatch samples 1
and 5 rising by 3.85 and 0.96 ps at K = 23 and 20 in the CI run at commit
906fa7c, and G = 28 met the row in every sample. With the boundary into
band 30 left out, the common X at ss_hot comes from the even boundary below
band 29 alone, while the odd boundaries there need 10 to 20 codes more, and
with G = 28 boundary 23 rose to within 1.09 ps of zero (failure 72). G = 40
covers that difference. G is not sized statistically. In the CI run at
commit 3f0aec6, the first with every transient at 10 ps, the boundary
codes that the periods give lay from 32 codes under to 12.8 codes over the
larger pass, and with a near guard of 8 mismatch sample 5 rose by 2.67 ps
at its own code above the band (failure 77). The near guard is 20 codes,
chosen on that run, so it has been checked again only on sample 5 alone
(scratch run s5, -3.66 ps with three standard errors).

5. Testbench dco_cal
====================

5.1 Decks
---------

The bench is a command bench (``scripts/dco_cal_bench.py``) built on
``scripts/calibrate.py``, which writes its decks and runs ngspice through
``scripts/deck.py``. Every DCO input is driven through a kit inverter, and
``load`` is held low, because every code is set while its ring is stopped.
The main path drives ``clk_buffer`` into 150 fF, its ``div_tspc``, its
``retime_flop`` and two ``tdc_delay`` elements. Those two elements stand in
for the TDC input and do not load the main fb as the TDC's ``tdc_split``
does (section 3), so the bench does not show the arbiter offset that the
top level has.

Every code and every comparison runs in its own transient, which starts
from the operating point with the codes in place. The rings then start
fully at rest with every code bit taken, as after a REF cycle at rest in
silicon, where the sequencer sets each trial code at least a REF cycle
before the start and both latches of every code flop are open while
``en`` is low. Two scratch runs at tt (schematic, 25 ps cap) checked this
against the chip's order, each comparison starting from the operating
point of the comparison before it. With the new code set 2.9 ns before
the enable (calQ_tt) the passes ended at 233 and 238 above and 236 and
239 below the band, against 232 and 239, 237 and 240 from clean starts
(calA_tt), and every lead came within 3 ps of the clean one. With the
code set only 0.2 ns before the enable (calP_tt) it was not yet in force
at the start: the first comparison of each pass, which follows a large
code change, gave leads of +52.9, -91.8, +108.4 and -99.9 ps against
-4.9, +7.9, -3.4 and -17.5 ps, and every pass ended on its start code. A
code must therefore be stable for one longest half period before ``en``
rises, as the DCO datasheet requires. In the first tt run of the present
DCO a restart in one transient put the race time of code (28, 0) 141 ps
early after (26, 511) for the same reason. In a bands deck of run ``cal.sim.dco_cal`` (tt), rerun outside signoff
with one code, the operating point of the main path took 0.4 s and seven
periods at 800 MHz took 14 s, so the transients cost their time steps and
little else.

The comparisons deck needs about 3.0 GB, and the period runs about
1.5 GB. The comparisons deck holds 2.96 GB after parsing alone, before any
vector is saved, and removing its 100 code drivers saved 0.13 GB, so the
size comes from the kit's device models of two DCOs. Every deck saves only
the vectors that the bench reads. A period run shares its codes between two
decks that run at once (``PERIOD_WORKERS``), longest first to the deck with
less simulated time, so a run holds at most the 3 GB of the comparisons deck.
Each code runs its own transient from the operating point in either deck, and
the staircase of tt gave every figure to the last printed digit as in one deck
(scratch run P_cal against cal_c10), in 5.5 instead of 10.0 wall minutes. The
comparisons stay in one session, one after another.

ngspice draws the mismatch of each device in netlist order, once a run.
Every deck of a run therefore opens with the same lines for the main path
and its drivers, and the replica and the arbiter come after them. The main
DCO of a period run is then the same circuit as the main DCO calibrated,
while the replica and the arbiter draw their own devices. A check with the
header of tt sample 1 gave main ring edges within 0.1 ps over seven periods
in two decks with the main path first, and up to 5 ps apart where the
replica's drivers came ahead of the main path.

5.2 Steps
---------

The bench runs the steps below, each a separate ngspice run.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Content
   * - Bands
     - Main path alone. period(K, 0) and period(K, 511) of the band
       estimated to hold 800 MHz and of the band above, and
       period(K, 511) of the band below, widened until the operating band
       (the slowest band whose (K, 511) reaches 1.25 ns) has both
       neighbours. Each code also gives its race time, from the enable to
       the judged fb edge with the counter released as in a comparison.
   * - Middle
     - Main path alone. Period and race time of band K+1 at the code
       where its period, straight in F, meets that of (K, 511), at each
       calibrated boundary.
   * - Comparisons
     - Main path, replica and arbiter, one transient a comparison, driven
       over a pipe so that each code follows the decision before it. Both
       passes at each calibrated boundary.
   * - Staircase
     - Main path alone. period(K, 511) and period(K+1, X) of every
       boundary from the band below 400 MHz up to the calibrated boundary
       above the operating band (below it in band 30). Codes timed in the
       earlier steps are not run again.

X_start is the code at which the race time of band K+1, straight in F
between the two raced codes around it (F = 0, the middle code and
F = 511), equals that of (K, 511). The same two race times give the lead
that one code gains. The sequencer walks one code a comparison from
X_start, and the bench reaches the same result with fewer comparisons.
Each lead is counted from the arbiter's turn point, the lead of the main
fb edge over the replica's at which ``comp_leads`` turns to 1. It lies a
few ps from zero, and every decision of the run narrows it. The next code
is the first code expected to lead, or the one below it where the last
code led. Once a leading code lies above a lagging one, a bracket wider
than four codes is cut straight between the leads at its ends, and a
narrower one, or one that the last cut did not halve, is halved. Each pass
ends as the sequencer does, at a leading code with a lagging code one below
it. A pass gives up after 10 comparisons, and the run fails.

Mismatch between the rings moves the two passes of a boundary apart by
equal codes. The second pass therefore starts as far below X_start as the
first pass ended above it, and at the second boundary each pass starts as
far from its own X_start as the same pass ended at the first boundary.
The start does not change the result, only the number of comparisons.

In the bands and middle steps each code runs from its start for seven
estimated periods. The first rising edge of the output is dropped and the
period is the mean of the next four periods, an even count because the
solver's grid makes consecutive periods alternate by 2 to 3 ps. In the
staircase each code runs for four estimated periods, and the period is the
mean of two periods after the dropped edge. The periods averaged must lie
within 1.5 % of their mean, or the run fails. The time step of every
transient, comparisons included, is a fiftieth of its shortest estimated
period and no more than 10 ps. With a fiftieth of the period in the slow
bands, the first tt run gave periods of 2374 to 2422 ps in one window of a
slow band and failed (run ``cal.sim.dco_cal``). A cap of 25 ps then held
every figure but left the periods of one code alternating by up to 11 ps,
so their standard error reached 5.5 ps, against 0.3 ps at 10 ps (section
6.2). The loop bench runs the same calibration at the step of its own
loop deck, so that X fits the ring as that deck runs it.

The boundary change is period(K+1, X) - period(K, 511), both timed, at
every boundary of the staircase. Row ``monotonic`` reads
``period_rise_ps``, the largest change plus three times its standard
error, so a boundary whose change lies within its own error of zero fails.

Every comparison is checked against its waveform. The judged fb edge of
each path must come between the start and the stop, and the next fb edge
after the stop, or the run fails. A decision that disagrees with the order
of the two judged edges at mid-supply by more than 5 ps (the bound on the
arbiter's offset and dead zone) counts as a decision error. The leads that
steered the search are taken by ngspice's ``meas`` and must match the
waveform.

5.3 Figures
-----------

The bench prints the figures below. It exits non-zero when an ngspice run
fails, when a measured edge or period is missing or unsettled, when a
search does not end, and when no X exists, naming the pass that found
nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - ``period_rise_ps``
     - Largest period(K+1, X) - period(K, 511) plus three times its
       standard error, over the timed boundaries
   * - ``period_rise_measured_ps``, ``period_rise_error_ps``
     - Change and standard error of that boundary, the error from the
       scatter of the periods averaged
   * - ``rise_max_ps``, ``rise_max_k``
     - Largest change without its error, and its K
   * - ``hole_max_ps``, ``hole_max_k``
     - Largest period(K, 511) - period(K+1, X - H), positive where a
       boundary leaves a hole, and its K
   * - ``landing_step_max_ps``, ``landing_step_max_k``
     - Largest period change of a carry, \|period(K+1, X) - period(K, 511)\|,
       and its K
   * - ``hysteresis``, ``guard``
     - H and G of the run
   * - ``drop_max_ps``
     - Largest period(K, 511) - period(K+1, X) over the timed boundaries
   * - ``period_rise_k``, ``drop_max_k``
     - K of each
   * - ``band``
     - Operating band
   * - ``x1_above``, ``x2_above``, ``x_above``
     - Pass results and their mean at the boundary above the band
   * - ``x1_below``, ``x2_below``, ``x_below``
     - The same at the boundary below
   * - ``x_expected_above``, ``x_expected_below``
     - X_start of each boundary
   * - ``x_code``
     - X, the larger boundary code plus G
   * - ``comparisons``
     - Comparisons run
   * - ``late_reads``
     - Comparisons run again for an arbiter still deciding at the stop
   * - ``decision_errors``
     - Decisions that disagree with the judged fb edges
   * - ``lead_mismatch_ps``
     - Largest difference between a lead that steered the search and the
       same lead from the waveform
   * - ``start_difference_above_ps``, ``start_difference_below_ps``
     - Race time of (K+1, X) less that of (K, 511), less four times their
       period difference, at each calibrated boundary
   * - ``staircase_lowest_k``, ``staircase_highest_k``
     - Lowest and highest band timed in the staircase
   * - ``period_error_max_ps``
     - Largest standard error of a timed period
   * - ``calibration_minutes``, ``staircase_minutes``, ``dco_cal_minutes``
     - Wall minutes of the calibration, the staircase and the run
   * - ``dco_cal_cpu_minutes``
     - CPU minutes of the run, ngspice included

5.4 Mismatch
------------

signoff runs a mismatch sample with its own header, which sets
``MC_MM_SWITCH`` and ``.option seed`` to the sample number
(``SIGNOFF_SEED``). The kit's device subcircuits draw their threshold
mismatch for every instance, so both DCOs, both counting paths and the
arbiter get independent mismatch. Row ``monotonic_mismatch`` runs six
samples at tt.

6. Results
==========

6.1 Corners
-----------

The table below gives the schematic figures of bench ``dco_cal`` with
G = 40, H = 80, a near guard of 8 (raised to 20 after these runs, failure 77) and every transient at a largest step of
10 ps, from ``signoff sim`` with no samples (scratch runs calC_tt,
calB_ss and calB_ff, at the cells before ``dco_select_flop``, which moves
no static period). The two passes of each calibrated boundary are given as
first and second, and the boundary changes at the calibrated boundaries
are those of their own codes. The CPU minutes are the bench's own figure,
ngspice included, while eight to ten other runs shared the eight cores.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``band``
     - 27
     - 29
     - 25
   * - Passes above
     - 239, 243
     - 270, 270
     - 263, 267
   * - Passes below
     - 247, 247
     - 217, 217
     - 262, 267
   * - ``x_code``
     - 287
     - 257
     - 305
   * - ``x_near_above``, ``x_near_below``
     - 251, 255
     - 278, 225
     - 275, 275
   * - ``near_change_above_ps``, ``near_change_below_ps``
     - -7.93, -5.58
     - -13.71, -9.79
     - -6.80, -7.01
   * - ``comparisons``
     - 11
     - 13
     - 13
   * - ``decision_errors``
     - 0
     - 0
     - 0
   * - ``period_rise_ps`` (measured, standard error)
     - -5.13 at K = 26 (-5.58, 0.15)
     - -9.40 at K = 28 (-9.79, 0.13)
     - -6.18 at K = 25 (-6.80, 0.21)
   * - ``hole_max_ps``
     - -24.41 (K = 25)
     - -29.19 (K = 26)
     - -17.55 (K = 22)
   * - ``drop_max_ps``, ``landing_step_max_ps``
     - 23.27 (K = 25)
     - 27.94 (K = 26)
     - 21.54 (K = 18)
   * - ``dco_cal_cpu_minutes``
     - 21.46
     - 23.11
     - 38.00

Row ``monotonic`` (0 ps) is met at every corner with its three standard
errors added, by 5.13 ps at tt, where the worst boundary is the calibrated
one below the operating band. No boundary leaves a hole, the closest being
17.55 ps from one at ff_cold. The stretch row ``boundary_drop`` (3 ps) is
missed at every corner, by up to 27.94 ps at ss_hot, where the common X
of 257 comes from the boundary below band 29 alone and the even
boundaries under it need about 40 codes less. In the CI run at commit
4105410, with G = 28, H = 36 and a 25 ps cap, the rise was -8.63, -7.47
and -3.15 ps with standard errors of 2.62, 0.44 and 1.52 ps, and the drop
reached 56.99 ps at ss_hot, with the holes of failure 70.

6.2 Time step
-------------

The table below compares two scratch runs of the bench at tt with G = 40
and no mismatch, one with every transient capped at 25 ps (calA_tt) and
one at 10 ps (calC_tt), both from ``signoff sim`` on the schematic. At
10 ps every period is shorter, by 1.1 % at (27, 511) and by 1.7 % at
(19, 511), and the calibrated codes move up by 5 to 8 codes, because at
25 ps the trapezoidal rule lengthens the slow band of each race more than
the fast one. The boundary changes move by less than 3.8 ps, since both
codes of a boundary are timed at the same step, but at 25 ps their
standard errors reach 2.6 ps and the rise with three errors added came
within 0.76 ps of the row.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 25 ps (calA_tt)
     - 10 ps (calC_tt)
   * - Passes above, below
     - 232, 239 and 237, 240
     - 239, 243 and 247, 247
   * - ``x_code``, own codes above and below
     - 279, 247, 248
     - 287, 251, 255
   * - ``comparisons``
     - 15
     - 11
   * - period(27, 511), period(19, 511) (ps)
     - 1226.5, 2507.2
     - 1212.6, 2464.6
   * - ``period_rise_ps`` (measured, standard error)
     - -0.76 at K = 27 (-8.63, 2.62)
     - -5.13 at K = 26 (-5.58, 0.15)
   * - ``period_error_max_ps``
     - 5.47
     - 0.30
   * - ``hole_max_ps``, ``drop_max_ps``
     - -23.12, 25.23
     - -24.41, 23.27
   * - ``staircase_minutes``, ``dco_cal_cpu_minutes``
     - 5.9, 14.1
     - 9.8, 21.5

6.3 Mismatch
------------

The table below gives the six mismatch samples at tt from the same set
(``build/signoff/g5mm.sim.dco_cal``, ``signoff sim`` with six samples).

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 10 14 20 14

   * - Sample
     - Passes above
     - Passes below
     - X
     - Own codes
     - ``period_rise_ps``
     - CPU min
   * - 1
     - 139, 236
     - 205, 269
     - 265
     - 244, 277
     - -2.83 (K = 23)
     - 26.27
   * - 2
     - 237, 250
     - 232, 247
     - 272
     - 258, 255
     - -3.73 (K = 26)
     - 11.91
   * - 3
     - 229, 252
     - 209, 235
     - 269
     - 260, 243
     - -10.54 (K = 20)
     - 16.45
   * - 4
     - 234, 239
     - 235, 241
     - 266
     - 247, 249
     - -5.92 (K = 19)
     - 12.84
   * - 5
     - 218, 246
     - 220, 240
     - 260
     - 254, 248
     - -6.05 (K = 20)
     - 15.39
   * - 6
     - 255, 225
     - 207, 229
     - 268
     - 263, 237
     - -5.37 (K = 26)
     - 14.15

Row ``monotonic_mismatch`` (0 ps in every sample) is met, by 2.83 ps in
sample 1 at K = 23, a boundary served by the common X. The own codes
changed the period at their boundaries by -3.73 to -20.97 ps. Sample 1's
first pass above the band ended 97 codes below its second, and the mean of
the two would have left its own code 42 codes under the boundary (failure
53). Sample 4 gave two decisions that disagreed with the waveform leads by
more than the 5 ps allowed to the arbiter. The samples took 14 to 26
comparisons against 15 at tt without mismatch, and the nine runs 151 CPU
minutes in all, against 181 in the CI run at commit 906fa7c, mostly from
device bypass in the calibration decks.

7. Known limits
===============

The limits below stand against the rows of this bench.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Limit
     - Effect
   * - Run time
     - 21.5 and 23.1 CPU minutes at tt and ss_hot and 38.0 at ff_cold at the
       10 ps step (section 6.1), against about 10 planned, for nine runs in
       all; the 10 ps step took about half as long again as 25 ps at tt
       (section 6.2). The staircase takes about half of it.
   * - Memory
     - The comparisons deck peaks at 2.98 GB, over the 2 GB planned for
       runs that share the machine in CI (section 5.1).
   * - Bands below 400 MHz
     - Not timed. A step fine enough for their edges costs hours, and the
       loop never enters them.
   * - Period resolution
     - Two periods a staircase code. At the 10 ps step the standard error
       of a period is at most 0.31 ps in the runs of section 6.1, and row
       ``monotonic`` reads the rise with three of them added.
   * - Common X
     - The calibration sees only the two boundaries next to the operating
       band, and G covers the others. It is not sized statistically, and it
       drops the period by up to 28 ps a boundary at ss_hot, so a loop that
       leaves its calibrated band crosses with that step. Where the
       operating band is low, the boundary into band 30 takes the common X,
       about 40 codes under its need at ss_hot; no run covers that case.
   * - Own codes
     - The larger pass plus 20 codes (the near guard, failure 77) was
       chosen on the runs that test it.
       A replica whose offset differs more between two bands than in the
       six samples run could still leave an own code under its boundary.
   * - Pass disagreement
     - The two passes of one boundary disagree where the replica's offset
       against the main ring differs between the two bands of the
       boundary, because the mean cancels only an offset common to both
       bands. In mismatch sample 1 at tt (scratch runs g4 and g5mm) the
       replica's band 28 ran about 35 ps a period ahead of the main's while
       its band 27 matched, and the passes ended at 139 and 236 (failure
       53). The mean of such passes is no better than either, so each
       calibrated boundary takes the larger pass and the common X the
       larger boundary code.
   * - Start delay
     - X is the code at which the first fb edges meet. It differs from the
       code at which the periods meet by the difference of the start delays
       over about four periods, which the boundary change at the calibrated
       boundaries shows.
