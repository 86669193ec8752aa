.. ---------------------------------------------------------------------------
.. dco.rst: ring DCO datasheet
.. ---------------------------------------------------------------------------

======================
vertile DCO datasheet
======================

1. Design
=========

The DCO is a ring of the enable gate (``dco_enable``), the fine stage
(``dco_fine_stage``) and a line of 31 coarse cells with a return path. The
edge leaves the fine stage into cell 0, runs forward to the first cell whose
``pass`` is low, turns there and comes back through the return multiplexers to
the enable gate. Cell 30 has ``pass`` tied low and always turns the edge. The
SPICE level is ``spice/dco.spice``.

A coarse step is two inverting gates, the forward gate and the return
multiplexer of one cell, so the line inverts for every code and the enable
gate (a NAND and an inverter) does not. The return multiplexer is a pair of
clocked inverters, one for ``ret_in`` while the cell passes and one for
``fwd_in`` while it turns. In every stacked pair the select device sits at the
rail and is made 2.5 times wider than the signal device, so the stack costs
little more than a single device.

Even cells (``dco_coarse_cell``) have a NAND forward gate that parks
``fwd_out`` high, and odd cells (``dco_coarse_cell_odd``) have a NOR forward
gate that parks it low. A parked cell therefore holds the same levels as a
passing cell after the falling edge of ``line_in`` has gone by, and with
``line_in`` low the whole line sits at one state for every code.

The turning branch of a cell carries the rising edge on one traversal and
the falling edge on the next, and which of the two runs on its pull-up follows
the parity of the cell. A branch whose rise is slower than its fall therefore
lengthens the high phase of the bands that turn at an odd cell and shortens it
in the bands that turn at an even cell. With the even cell's devices in both
cells, the odd cell's turning branch rose in 109 ps and fell in 33 ps at
ff_cold, against 75 and 47 ps in the even cell, and the duty alternated by 3 to
4 % from band to band (scratch probe runs, schematic). The odd cell's turning
branch therefore has a wider pull-up (3.2 um, select 8 um) and a narrower
pull-down (0.9 um, select 2.2 um), which bring its rise and fall within 5 ps
of the even cell's.

``out`` and ``tap`` are taken from the enable output through two-inverter
buffers (``dco_out_tap``) whose weak first pull-up (0.68 um) and weak second
pull-down (0.76 um) lengthen the high phase, against the short high phase of
band 30. ``out``
drives ``clk_buffer`` into the 150 fF spine and ``tap`` drives the clock
inputs of ``div_tspc`` and ``retime_flop``.

2. Codes
========

The coarse code K = 0 to 30 arrives as a thermometer word: ``pass[i]`` is 1
for i < 30 - K. K = 0 is the longest loop and the slowest band, K = 30 the
shortest. The fine code F = 0 to 511 arrives as 15 thermometer segments
``seg[14:0]`` of 32 units each, ``seg[j]`` = 1 for j < F / 32, over the
binary bits ``fine[4:0]``. Raising K or F shortens the period.

Every code bit passes through a code flop inside the DCO (``dco_code_flop``,
``dco_select_flop`` for the selects of cells 2 to 29 and ``dco_hold_flop``
for the fine bits), and the flops take the code bus only after an edge on
``load``. The code register of the logic changes on the rising edge of REF, which also drives
``load``. Four flops on the fall of ``ring_in`` (``sync1`` to ``sync4``)
bring the edge into the ring, and ``dco_load_pulse`` holds ``take`` high for
the one cycle after ``sync3`` rises. ``take`` lets every code flop take the
bus once, so the whole word is taken in one cycle, three to four DCO cycles
after the REF edge, from a bus that has long settled. Two stages resolve a
load edge that lands on the sampling edge before the edge is detected,
because a late ``take`` still opens the gated clocks but misses the fine
flops, which take their bits first, and would split the word. A code written while
the ring runs is not used until the next rising edge of ``load``.

A select may change only while its cell carries no edge. For cell i that is
from the moment the return of the falling traversal has passed the cell
(``ret_out`` of cell i has switched) until the rising traversal reaches its
``fwd_in``. A change in that window moves no node of the line, and the rising
traversal is the first to use it. The fine bits act on the same traversal if
they change between the fall of ``line_in`` and the rise of ``ring_out``. A
carry changes one select, at the turning cell of the new band, and a borrow
the select of the old turning cell, so the coarse and fine bits of every
carry and borrow act in one traversal.

The windows move with the band, so no single ring node serves every group.
The window of cells 0 and 1 opens when the return of band 28 has passed
cell 1 and closes when ``line_in`` rises in band 30. The fine window closes
when ``ring_out`` rises in band 30, and the two overlap by less than 60 ps at
every corner. Each group therefore has its own clock node, as listed below.
The clock cells shut the slave latch before the master opens.

.. list-table::
   :header-rows: 1
   :widths: 30 26 44

   * - Flops
     - Clock cell
     - Capture edge
   * - ``seg14`` .. ``seg0``, ``fine4`` .. ``fine0``
     - ``dco_code_clock``
     - ``ring_in`` falling, data held by ``take`` (``dco_hold_flop``)
   * - ``pass0``, ``pass1``
     - ``dco_gated_clock``
     - ``ring_in`` falling, after two ``dco_tap`` in series
   * - ``pass2`` .. ``pass6``
     - ``dco_gated_clock``
     - ``line_in`` falling
   * - ``pass7`` .. ``pass29``
     - ``dco_gated_clock_rise``
     - ``ring_in`` rising
   * - ``sync1`` .. ``sync4``
     - ``dco_code_clock``
     - ``ring_in`` falling, every cycle

The measured windows and settling times are listed below, in ps after the
fall of ``ring_in`` that starts the cycle, and for cells 7 to 29 after the
rise of ``ring_in`` that follows it. A window is the overlap of the windows
of every carry and borrow that moves a select of the group, measured in
bands 30, 29, 28 and 23. The settling time is the crossing of the code flop
output at half the supply. The figures come from the schematic, from runs
that hold each of those bands for twelve periods and load bits that move no
node (run folders ``glitchwork.sim.wss/spec/wss/ss_hot``,
``glitchwork.sim.wtt/spec/wtt/tt`` and ``glitchwork.sim.wff/spec/wff/ff_cold``,
3.0, 3.0 and 3.9 minutes of ngspice). Bench ``dco_glitch`` prints the smallest
margin of a settling bit in its own runs as ``select_margin_ps``.

.. list-table::
   :header-rows: 1
   :widths: 26 14 30 30

   * - Group
     - Corner
     - Window (ps)
     - Settling (ps)
   * - Fine bits
     - ss_hot
     - 422 to 740
     - 459 to 609
   * -
     - tt
     - 344 to 599
     - 367 to 389
   * -
     - ff_cold
     - 271 to 473
     - 301 to 315
   * - Cells 0 and 1
     - ss_hot
     - 682 to 1030
     - 717 to 765
   * -
     - tt
     - 551 to 830
     - 574 to 602
   * -
     - ff_cold
     - 434 to 658
     - 476
   * - Cells 2 to 6
     - ss_hot
     - 878 to 1300
     - 982 to 1046
   * -
     - tt
     - 702 to 1038
     - 798 to 834
   * -
     - ff_cold
     - 551 to 817
     - 658 to 670
   * - Cells 7 to 29
     - ss_hot
     - -435 to 773
     - 622 to 679
   * -
     - tt
     - -338 to 603
     - 492 to 536
   * -
     - ff_cold
     - -259 to 470
     - 411 to 413

The table predates ``dco_select_flop`` and the wider opening pull-up of
``dco_gated_clock_rise``, and its bands leave out the band edges of most
cells. The select of cell i moves only between bands 29 - i and 30 - i, and
there the window of cell 7 closes when the traversal reaches ``fwd7``, 401 ps
after the rise of ``ring_in`` at ff_cold in a borrow from (23, 261) to
(22, 511). The code flop crossed half the supply 15 ps before that, and a
select edge of the code flop takes about 220 ps from 10 to 90 % (``pass9``
at tt), so the edge met a half-switched cell and that traversal ran 98 ps
long (run r33_base_ff and scratch probe base_b7, schematic). With the select
flop and a 4 um opening pull-up (``mpsa``) in the far clock, the select of
cell 7 crosses 85 ps before the edge and the traversal runs 15 ps long
(scratch probe selclk_b7). The selects of cells 0 and 1 keep the code flop,
because a faster select in cell 0 shortened the first traversal of the carry
into band 30 and lowered ``min_pulse_pct`` at tt from 46.685 to 46.527 %
(run r33_flop_tt).

``take`` rises 470 to 750 ps after the fall of ``ring_in`` (ff_cold to
ss_hot), inside the low phase of the clock nodes of cells 0 to 6, so
``dco_gated_clock`` gates the clock with a third series input. The clock node
of cells 7 to 29 is high while ``ring_in`` is low, where ``take`` changes, so
``dco_gated_clock_rise`` latches ``take`` while ``ring_in`` is high. In band
30 ``take`` rises after ``ring_in``, too late to open a clock on the fall of
``ring_in`` in time, so the fine flops run on an ungated clock and
``take`` gates their data instead (``dco_hold_flop``). The fine bits must
settle well before ``ring_out`` rises, because a varactor that moves while
the edge is in the fine stage shifts that half period by up to 60 ps, and a
segment that turns on with ``tune`` high draws its channel charge from
``tune`` (section 6).

Both latches of every code flop are open while ``en`` is low, ``take`` is
held high, and ``en`` low holds ``ring_out`` and ``line_in`` low, so the line
rests in the state where every select may change. A code written in standby is in force when the ring
starts, provided it has been stable for one longest half period before ``en``
rises.

3. Ports
========

The ports of the ``dco`` subcircuit are listed below in SPICE order.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - ``en``
     - in
     - High runs the ring. Low parks ``ring_out`` low and opens the code flops.
   * - ``load``
     - in
     - A rising edge loads the code bus into the code flops three to four
       cycles later. Driven by REF.
   * - ``pass29`` .. ``pass0``
     - in
     - Coarse thermometer word, ``pass[i]`` = 1 for i < 30 - K.
   * - ``seg14`` .. ``seg0``
     - in
     - Fine thermometer segments, 32 units each.
   * - ``fine4`` .. ``fine0``
     - in
     - Fine binary bits under the segments, ``fine4`` is the most significant.
   * - ``out``
     - out
     - To ``clk_buffer`` and the clock spine.
   * - ``tap``
     - out
     - To the clock inputs of ``div_tspc`` and ``retime_flop``.
   * - ``VDD``, ``VSS``
     - inout
     - 1.8 V supply and ground.

The leaf cells of the DCO are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Cell
     - Count
     - Function
   * - ``dco_enable``
     - 1
     - AND of ``en`` and ``ring_in`` (NAND and inverter) that closes the ring.
   * - ``dco_fine_stage``
     - 1
     - Buffer pair loaded by NAND varactors: 15 equal segments of 32 units and five binary bits.
   * - ``dco_coarse_cell``
     - 16
     - Even cells 0 to 30, NAND forward gate and return multiplexer.
   * - ``dco_coarse_cell_odd``
     - 15
     - Odd cells 1 to 29, NOR forward gate and return multiplexer.
   * - ``dco_code_flop``
     - 6
     - Code flop, static master and dynamic slave: the selects of cells 0 and
       1 and the four load synchronisers.
   * - ``dco_select_flop``
     - 28
     - Code flop with twice the output drive, for the selects of cells 2 to 29.
   * - ``dco_hold_flop``
     - 20
     - Code flop whose master takes ``d`` only while ``take`` is high, for the
       fine bits.
   * - ``dco_code_clock``
     - 2
     - Master and slave clocks on the fall of ``ring_in``, for the load
       synchronisers and the fine bits.
   * - ``dco_gated_clock``
     - 2
     - The same clocks on a falling edge, taken only while ``take`` is high.
   * - ``dco_gated_clock_rise``
     - 1
     - The same clocks on the rise of ``ring_in``, with ``take`` latched while
       ``ring_in`` is high.
   * - ``dco_load_pulse``
     - 1
     - ``take`` = ``sync3`` and not ``sync4``, or ``en`` low, and its
       complement.
   * - ``dco_tap``
     - 2
     - Two-inverter buffers in series from ``ring_in`` for the clock node of
       cells 0 and 1.
   * - ``dco_out_tap``
     - 2
     - Two-inverter buffers for ``out`` and ``tap`` that lengthen the high
       phase.

4. Results
==========

All figures below come from the schematic, from ``signoff sim`` runs under the
configuration name ``dco2`` with the ``dco_fine_stage`` and ``clk_buffer``
cells as they stood at the time of the runs. The coarse step of one cell,
forward plus return, one way, is the mean over an even and an odd cell, from
bench ``coarse_step`` (run folder ``dco2.sim.coarse_step``).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - ss_hot
     - tt
     - ff_cold
   * - ``coarse_step_ps``
     - 101.8
     - 78.5
     - 60.0
   * - ``coarse_step_rise_ps``
     - 98.4
     - 75.5
     - 57.7
   * - ``coarse_step_fall_ps``
     - 105.2
     - 81.5
     - 62.3

The DCO figures below come from bench ``dco`` in the CI run at commit
e3ee928 (schematic, segmented fine bank and load-synchronised code path).
At ss_hot the bench stopped on a fine-step rise after its band figures and
fine sweep, and at tt likewise on a rise of 0.53 ps; the figures were read
from their logs. The run at ff_cold had not finished its fine sweep when this
was written. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure
     - ss_hot
     - tt
     - ff_cold
     - Limit
   * - ``f_max_mhz``
     - 1014.9
     - 1299.9
     - 1622.4
     - at least 800
   * - ``f_min_mhz``
     - 135.0
     - 174.2
     - 226.3
     - at most 400
   * - ``overlap_ratio``
     - 1.65 (band 28)
     - 1.70 (band 27)
     - 1.71 (band 27)
     - at least 1.3
   * - ``fine_step_ps``
     - 30.8, a rise (band 30, 319 to 320)
     - 2.93 (band 27, 159 to 160)
     - not finished
     - at most 3.0
   * - ``duty_min_pct``
     - 51.55
     - 49.65
     - not finished
     - at least 45
   * - ``duty_max_pct``
     - 53.39
     - 53.43
     - not finished
     - at most 55
   * - ``dco_minutes``
     - 46.6
     - 61.1
     - over 64
     -

The band tables of that run are listed below, in ps of period.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - K
     - tt, F = 0
     - tt, F = 511
     - ss_hot, F = 0
     - ss_hot, F = 511
   * - 22
     - 2306.0
     - 1993.2
     - 2949.6
     - 2569.8
   * - 23
     - 2156.2
     - 1847.4
     - 2744.2
     - 2366.3
   * - 24
     - 1990.3
     - 1681.6
     - 2539.9
     - 2165.7
   * - 25
     - 1838.3
     - 1535.8
     - 2331.5
     - 1962.7
   * - 26
     - 1670.7
     - 1370.8
     - 2127.0
     - 1761.3
   * - 27
     - 1514.3
     - 1225.2
     - 1912.0
     - 1559.8
   * - 28
     - 1342.1
     - 1057.3
     - 1702.1
     - 1356.3
   * - 29
     - 1182.8
     - 926.5
     - 1483.0
     - 1162.3
   * - 30
     - 1040.4
     - 769.3
     - 1316.0
     - 985.3

The duty of the top bands in steady operation is listed below, in percent
high at the spine and at ``tap``. It comes from the schematic, from scratch
probe runs that start the ring from standby at each code and average three
periods (run folders ``gprobe_tt`` and ``gprobe_ff``). The first two columns
hold the cells of commit 9ac9ee2, whose odd cell had the even cell's turning
branch, and the last two the present cells.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Code (K, F)
     - tt, earlier
     - ff_cold, earlier
     - tt
     - ff_cold
   * - (30, 0)
     - 47.98 / 47.59
     - 48.13 / 46.65
     - 48.96 / 48.63
     - 48.91 / 47.51
   * - (30, 511)
     - 47.73 / 47.27
     - 48.53 / 46.60
     - 49.12 / 48.67
     - 49.64 / 47.77
   * - (29, 0)
     - 52.26 / 51.90
     - 52.82 / 51.54
     - 49.72 / 49.39
     - 50.14 / 48.92
   * - (29, 511)
     - 53.87 / 53.40
     - 55.14 / 53.52
     - 50.06 / 49.67
     - 51.32 / 49.71
   * - (28, 511)
     - 50.43 / 50.01
     - 51.12 / 49.70
     - 51.48 / 51.11
     - 51.96 / 50.62

A run of the same codes on the present cells at ss_hot (run folder
``gprobe_ss``) reads 49.4 to 51.6 % at the spine and 49.6 to 51.9 % at
``tap``.

The same runs give the coarse step below band 29 as 151.7 ps at tt against
138.2 ps before, so the overlap ratio of band 28 falls from 1.90 to 1.79 at
tt, and that of band 29 rises from 1.80 to 1.94. At ss_hot the ratios of
bands 28 and 29 read 1.65 and 1.89, and (30, 511) runs at 979.6 ps
(1020.8 MHz). Bench ``dco`` was not rerun on the present cells.

The code-change figures from bench ``dco_glitch`` are listed below, before
and after ``dco_select_flop`` and the wider opening pull-up of
``dco_gated_clock_rise``. They come from the schematic, from ``signoff sim``
runs of the bench, r33_base_ss, r33_base_tt and r33_base_ff on commit
797c460 and r33_sel_ss, r33_sel_tt and r33_sel_ff on the present cells. The
targets of review finding R33 are a ``select_margin_ps`` of at least 20 ps,
a ``split_traversals_max`` of 0, and period errors of at most 20 ps.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - ss_hot, before
     - ss_hot
     - tt, before
     - tt
     - ff_cold, before
     - ff_cold
   * - ``min_pulse_pct``, at least 45
     - 47.29
     - 47.27
     - 46.69
     - 46.72
     - 46.41
     - 46.44
   * - ``min_pulse_spine_pct``
     - 47.29
     - 47.27
     - 47.07
     - 47.06
     - 47.44
     - 47.43
   * - ``min_pulse_tap_pct``
     - 47.40
     - 47.38
     - 46.69
     - 46.72
     - 46.41
     - 46.44
   * - ``min_pulse_old_definition_pct``
     - 42.02
     - 42.04
     - 41.53
     - 41.52
     - 42.19
     - 42.20
   * - ``period_error_carry_ps``
     - 32.2
     - 32.2
     - 21.6
     - 21.8
     - 18.4
     - 17.6
   * - ``period_error_borrow_ps``
     - 23.5
     - 23.4
     - 32.0
     - 10.5
     - 101.3
     - 12.2
   * - ``split_traversals_max``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``select_margin_ps``
     - -19.4
     - -19.2
     - -16.3
     - -15.9
     - -11.1
     - -10.5
   * - ``glitch_minutes``
     - 11.2
     - 12.2
     - 13.2
     - 14.4
     - 19.3
     - 19.9

The borrow errors of 101.3 and 32.0 ps came from cell 7 at ff_cold (band 22)
and cell 9 at tt (band 20), and the step down across the same band edges
fell from 97.5 to 8.4 ps and from 22.7 to 1.3 ps. At ss_hot the bench
moves the selects of cells 0, 3 and 6, and the figures moved by less than the 0.07 % and 1.1 ps by which repeated runs
of the bench have differed. The carry errors of 30 to 32 ps at ss_hot in
bands 23 and 26 have not been traced. The other misses are those of
section 6. The shortest pulse is the high phase at ``tap`` of the first
traversal of the carry into band 30 at tt, the same pulse of the step down
from band 30 at ff_cold, and a pulse of the carry into band 30 at the spine at
ss_hot. The CPU minutes were taken on a shared machine and vary by about a
tenth between runs of the same deck.

Bench ``dco`` was not rerun, because no node of the ring gained load: the
select flop drives only select gates, and the wider pull-up sits behind the
inverter that buffers ``ring_in`` in the far clock.

5. Definitions and limits of the benches
========================================

Bench ``dco`` times periods between rising edges of the DCO output, with
the spine load in place, and takes duty at the spine. Every code change
drives ``load`` high for 1.5 periods, as REF does at the top level, and the
code bus follows 300 ps later. The synchroniser samples the load edge on a
fall of ``ring_in``, raises ``take`` two falls later and drops it on the
next fall, and the DCO takes the word while ``take`` is high. Each code is
timed in its own window, which opens at the fall of its ``take`` pulse and
closes at the rise of the next one, and the first period in the window is
dropped. Load edges are placed four periods of the old code apart, plus the
periods that the new code is timed for and 0.3 of a period, so that every
window holds its periods at any phase of the load edge. The delay of the
synchroniser comes on top of its four falls, and a ``take`` pulse can end
after the next load edge. The bench therefore looks for the end of each
pulse from two old periods after its load edge to two periods after the
next load edge, and fails unless it finds exactly one.

The codes run in a few long transients, two at a time (``JOBS``), because CI
runs six benches at once on eight cores and three decks a bench ran the
machine out of memory. The band codes are sorted by period and
cut into two transients, each in code order, with code (0, 0) last in the
slower one, and the fine codes run in one transient for each band. In a
single band transient (0, 0) followed (30, 511) and missed its coarse bits
at ss_hot, where it ran at 1307 ps, though not at tt or ff_cold (schematic,
scratch runs ss_v4, tt_v4 and ff_v4). ngspice runs
them with method trap, trtol = 1, KLU and device bypass, and keeps only the
DCO output, the spine and ``take``. Every transient first runs its own first
code once more, untimed, because the period drifts by about 1 ps over the
first periods after a start. No fine transient holds two bands, and in a
band transient (K, 511) follows (K, 0) wherever both are in it, because a
code timed right after a change of band can read long (see the end of this
section). Each timed code
costs about 4.3 of its periods, most of them the latency of the
synchroniser. A window holds its three rising edges only if four falls of
``ring_in`` lie between two load edges, so load edges at least four periods
apart are the floor of the schedule, 7 % under its present spacing.
``dco_minutes`` is the CPU time of the finished ngspice runs as the
operating system counts it.

The time step limit of each transient and the error that it adds to the
figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Transient
     - Step limit
     - Error
   * - Band
     - 60 steps in the shortest period of the table, from the bench's
       estimate (13.5 ps at tt)
     - Periods up to 1.2 ps (0.07 %) long against 150 steps a period,
       so ``f_max_mhz`` and ``f_min_mhz`` read up to 0.1 % low
   * - Fine
     - 150 steps in the shortest period of the band
     - Steps within 0.03 ps of a fixed 0.25 ps step, 0.3 ps in
       ``fine_step_error_ps``

The band transients are held by their truncation error more than by their
limit.
At tt, one band transient of seven codes from (22, 511) to (26, 0) took
9084 time points with a 34.4 ps limit (50 steps of its own shortest period),
2688 of them rejected, and 8212 with an 11.5 ps limit (150 steps), which
read the periods up to 2.3 ps shorter. With trtol = 7 it took 3016 time
points and read every period 1.6 to 2.7 % long (schematic, scratch runs
band1, b1_150 and b1_t7). The limit therefore sits near the step that the
truncation error chooses, and trtol stays at 1. The fine transients run at
their limit (1.02 to 1.07 times its steps). At 120 steps a period the
sixteen pairs of bands 27 and 28 at tt moved by up to 0.48 ps against 150,
and the largest of them rose from 1.68 to 2.12 ps (schematic, the fine
transients of scratch run tt_v2 rerun at 120 steps), so the fine limit
stays at 150.

The overlap ratio of band K is the fine range of band K+1,
period(K+1, 0) - period(K+1, 511), over the coarse step below it,
period(K, 511) - period(K+1, 511). A compensation code exists only where it is
at least 1. Bench ``dco`` times (K, 0) and (K, 511) from the lowest band whose
F = 511 end can hold 400 MHz by its estimate taken 12 % fast, up to band 30,
and (K, 511) of the band below them. It fails unless that band runs slower
than 400 MHz at F = 511, so every band that can hold 400 to 800 MHz is in
the table. The lower bands are not timed, to keep the run short, and
``f_min_mhz`` comes from code (0, 0) alone, timed last in the slower band
transient.

The fine step is timed at the pairs below in every band whose fine range
holds 800 MHz: the carry 15 to 16 of bit 4 in the lowest segment, the
segment steps 32 k - 1 to 32 k for k = 2, 5, 8, 11 and 14, and the carries
487 to 488 and 495 to 496 of bits 3 and 4 in the highest segment. Each pair
is timed as a then b in one transient, one period each, and the step is the
period of a less that of b. ``fine_step_ps`` is the largest step in size,
``fine_step_signed_ps`` the same step with its sign, and
``fine_step_rise_ps`` the largest rise of the period, with its band and
code. The duty of the 800 and 400 MHz codes is taken over three whole
periods of each. They run untimed ahead of the first code of the fastest
and of the slowest fine transient.

The pairs were chosen from a run that timed every carry of the word at
ss_hot in bands 29 and 30 (schematic, scratch run ss_full, the bench's fine
transients at 150 steps over the band table of a bench run): the carries of
bits 0 to 4 in the lowest segment, all fifteen segment steps, the carries
of bits 1 to 4 in the highest segment and 510 to 511. The largest step was
1.534 ps in band 29 (255 to 256) and 1.336 ps in band 30 (31 to 32), and
the pairs of the bench give 1.534 and 1.334 ps from the same run. Every
segment step left out lies next to a timed one, and adjacent segment steps
differed by at most 0.25 ps in that run. The carries of bits 0 to 3 in the
lowest segment and 510 to 511 read 0.44 to 0.67 ps, under half of the
largest step of their band. The carries of bit 4 read 1.14 and 1.28 ps in
band 29 at the lowest and the highest segment, and in bench
``fine_stage`` at ss_hot the carry 495 to 496 is the largest step of the
word, so both ends are timed. The carries of bit 4 into segments 1 to 14 are
not timed.

The error of a fine step from the time step was found at tt on the present
cells, with the codes (28, 255) and (28, 256) twice in one transient
(schematic, scratch runs fixedwork and loose150work). A fixed 0.25 ps step
gave steps of 1.641 and 1.564 ps, 150 time steps a period gave 1.671 and
1.534 ps, within 0.03 ps of them, and 50 steps a period gave 2.356 and
1.483 ps. Two runs of the bench's pairs at tt, whose schedules differed
only through their band tables, read the same steps up to 0.23 ps apart,
and their largest steps at 1.68 and 1.87 ps (schematic, scratch runs tt_v2
and tt_v4). The bench prints 0.55 ps as the error of the figure
(``fine_step_error_ps``): 0.3 ps for the time step and 0.25 ps for the
pairs left out.

The figures of the bench with these settings are listed below, each beside
the figure of the CI run at commit 4105410, which timed every carry of the
word and ran the band codes at 150 steps a period. They come from the
schematic, from ``signoff sim`` runs tt_v5 and ss_v5 of the present bench
and run ff_v4, which differed from it only in running the band codes in one
transient and in printing 0.45 ps as the error. The runs shared the eight
cores with eight to eleven other simulations, which raises their CPU time.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (run / CI)
     - tt
     - ss_hot
     - ff_cold
   * - ``f_max_mhz``
     - 1307.2 / 1308.3
     - 1021.4 / 1022.1
     - 1658.1 / 1660.0
   * - ``f_min_mhz``
     - 173.53 / 173.5
     - 134.35 / 134.4
     - 225.53 / 225.5
   * - ``overlap_ratio``
     - 1.793 / 1.81
     - 1.644 / 1.65
     - 1.827 / 1.84
   * - ``fine_step_ps``
     - 1.773 (band 27, 159 to 160) / 1.81
     - 1.501 (band 29, 159 to 160) / 1.57
     - 1.626 (band 25, 63 to 64) / 1.69
   * - ``duty_min_pct``
     - 51.50 / 51.47
     - 49.80 / 49.83
     - 52.07 / 52.09
   * - ``duty_max_pct``
     - 52.44 / 52.45
     - 51.54 / 51.55
     - 52.54 / 52.54
   * - ``band_minutes``
     - 11.6
     - 6.4
     - 16.6
   * - ``fine_minutes``
     - 10.5
     - 10.0
     - 12.6
   * - ``dco_minutes``
     - 22.1 / 38.4
     - 16.4 / 31.4
     - 29.3 / 47.0

The frequencies read up to 0.11 % below the CI run (0.7 ps of period at
ff_cold), within the 1.2 ps error of a band period, and the overlap ratios
0.006 to 0.017 lower, which that error covers as well. The largest fine
steps lie 0.04 to 0.07 ps under the CI run, inside the 0.55 ps error, and
the duty within 0.03 %. The three runs took 67.8 CPU minutes in all against
117 in the CI run, which is still over the 60 minutes planned for the
bench. The band codes take 6 to 17 minutes a corner, held by the
truncation error, and the fine codes 10 to 13.

Band periods converge more slowly. At tt (schematic, scratch runs ref2_tt150
and ref2_tt100 of the bench's own transients) the codes (28, 511), (27, 511)
and (28, 0) ran at 1051.2, 1217.8 and 1335.5 ps with a 5.1 ps step, at
1052.1, 1219.0 and 1336.3 ps with a 7.7 ps step, and at 1053.2, 1220.9 and
1337.2 ps in a band transient at 50 steps a period (16.2 ps). The overlap
ratio of band 27 is 1.706, 1.703 and 1.693 from the three. Code (30, 511) ran
at 765.0 to 765.2 ps with the 5.1 ps step.

A code timed right after a change of band reads long. At ss_hot
(schematic), the pairs of band 30 that followed a code of band 29 in one
transient read steps of 1.86 to 2.33 ps (scratch run dcos), and the same
pairs read 0.90 to 1.35 ps in a transient of band 30 alone (scratch run
dco3s), while the pairs that followed a code of band 30 agreed within 0.2 ps
between the two runs.

Bench ``dco_glitch`` changes the code in three bands: band 29 (top), the
highest band whose fastest code runs below 400 MHz by the estimate of the
bench, so that its carry lands near 400 MHz (bottom), and the band halfway
between them (middle). In each it runs the carry (K, 511) to
(K+1, X), the borrow back, and the single-band step (K, 511) to (K+1, 511)
and back. X is interpolated from the periods of (K, 511), (K+1, 0) and
(K+1, 511). Every run starts the ring from standby at its first code, and a
run of that code alone, started the same way, gives the instant of the edge
that samples the asynchronous input. The first change of a run is placed at
a set offset from that edge (20 ps before and after it in the top band, on it
in the others). For a DCO with a ``load`` port the sampling edge is the fall
of ``ring_in``, ``load`` rises at the set instant and the code bus changes
300 ps later. The coarse bits change 25 ps after the bus instant and the fine
bits 25 ps before it, or the other way round. The second change of a run
comes when the first has ended, at an instant that is not set.

A code change spans the traversals from the first on which any new bit acts
to the one on which the last bit acts, and four more (two periods). A bit
acts on the first traversal whose edge reaches its decision node after the
output of its code flop has crossed half the supply. The decision node is
``line_in`` for a fine bit, the return output of the cell for a select that
starts to turn the edge, and the forward input of the cell for a select that
starts to pass it. Every pulse at the spine and at ``tap`` that ends inside
the span, each output taken one buffer delay after ``ring_out``, counts as a
share of the new period in ``min_pulse_pct``. The figures printed beside it
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - ``min_pulse_old_definition_pct``
     - Shortest spine pulse that ends between the change at the pins and the
       end of the span, as a share of the new period.
   * - ``period_error_carry_ps``, ``period_error_borrow_ps``
     - Largest distance by which a period at the spine or ``tap`` that ends
       in the span lies outside the range from the old to the new period.
   * - ``split_traversals_max``
     - Largest number of traversals between the first and the last acting
       bit of one change.
   * - ``select_margin_ps``
     - Smallest distance of a settling code bit from the nearer edge of its
       window, negative outside it.

The two changes of a step run are nine periods of the slower code apart, and
every run ends 7.5 periods after its last change. In the CI run at commit
906fa7c every change window closed within 6.2 periods of its change, and the
bench fails where a window outlasts its run. Every deck runs with device
bypass, and ngspice keeps only the nodes that the bench reads.
``glitch_minutes`` is the CPU time of the finished ngspice runs. Up to the CI
run at commit 906fa7c it was their elapsed time.

6. Known misses
===============

The fine-step miss of the earlier binary bank (5.49 ps at ss_hot, where the
step 255 to 256 raised the period) is gone with the segmented bank: bench
``fine_stage`` puts the largest step at 1.15 to 1.19 ps at the three corners,
with no step of the wrong sign.

Review finding R33 is open. Every bit of a code change must move inside its
window with at least 20 ps to spare, no change may split, and no period
across a carry or a borrow may leave the range of the old and the new period
by more than 20 ps. Three causes were found, and only the third is fixed.

The first is the varactor kick, which sets ``period_error_carry_ps`` in the
top band. A segment turns on when its source switch pulls ``vs_seg`` low.
If ``tune`` is high at that moment, the channel of the varactor forms at once
and draws its charge from ``tune``, so the carry from (29, 511) into band 30,
which turns on eight segments, pulls ``tune`` from 1.76 to 1.32 V. The first
inverter of the fine stage restores ``tune`` with the time constant that also
sets the fine range, and in steady state ``tune`` itself only reaches 1.71 V
before ``ring_out`` rises. At the rise it stood at 1.48 V, and the first
traversal at the new code ran 23 ps short at tt (scratch probe carry_top,
schematic). This is the traversal that looks like the new coarse code with
the old fine code. Switching with ``tune`` low avoids the kick, but the
segment then acts on the falling traversal, one traversal ahead of the
coarse select.

The second cause is the timing of the fine flops. They cross half the supply
339 ps after the fall of ``ring_in`` at tt, and ``line_in`` falls 289 to
345 ps after it, later the lower the old fine code. In every borrow the fine
bits therefore settle before the falling traversal has left the fine stage,
6 to 16 ps at tt, which gives the negative ``select_margin_ps`` and the split
of one traversal. At tt the traversal so touched moves by under 3 ps. A later
fine clock cures the margin but delays the kick of the carry, and every
30 ps of delay costs the first traversal about 7.5 ps more, so the carry
error and the shortest pulse of the top band would get worse.

The shortfall of the first traversal was measured against the instant of the
segment switch on the fine stage alone, driven by ``dco_enable`` and loaded
by one coarse cell (scratch runs fs, tt, schematic). The switch is timed
from the fall of ``line_in``.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Segment switch (ps after ``line_in`` falls)
     - -39
     - 1
     - 31
     - 61
     - 121
   * - Shortfall of the first traversal (ps)
     - 11
     - 18
     - 25
     - 34
     - 54

The attempts at the kick are listed below, each on the same deck with the
switch 8 to 35 ps after ``line_in`` falls. The fine range is the sum over
both traversals of the delay that eight segments add, 112.5 ps on the
present stage.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Fine stage
     - Shortfall (ps)
     - Fine range (%)
     - Delay with all segments off, rise / fall (ps)
   * - Present (``mpd1`` 5.2 um, ``mnd1`` 2.6 um)
     - 18 to 25
     - 100
     - 156 / 173
   * - First inverter 10.4 / 5.2 um
     - 6
     - 61
     - 123 / 128
   * - First inverter 7.8 / 3.9 um, varactors 1.3 times wider
     - 20
     - 89
     - 146 / 159
   * - First inverter 10.4 / 5.2 um, varactors 1.6 times wider
     - 20
     - 82
     - 143 / 156
   * - Pull-up pair on ``tune`` of 20.8 um, open while ``ring_in`` and a
       delayed ``line_in`` are low
     - 5
     - 93
     - 213 / 189

A stronger first inverter cuts the kick and the fine range together, and the
overlap ratio of 1.65 at ss_hot leaves room for a loss of about a fifth of
the range, so sizing alone does not reach 20 ps. The pull-up pair keeps most
of the range but adds 73 ps to every period, about a tenth of the period of
band 30 at tt. A segment whose varactor gate is switched onto ``tune`` while
both stand high, and parked at the supply while off, would not kick; that
needs a new fine stage and bench ``fine_stage`` and ``dco`` again, and was not
tried.

The third cause was the select edge of the coarse cells, and it set
``period_error_borrow_ps``. The code flop drives 18 to 25 um of select gates
and took about 220 ps from 10 to 90 % (``pass9`` at tt). The far clock
crossed half the supply 130 ps before the traversal reached cell 9 at tt and
15 ps before it reached cell 7 at ff_cold, so the traversal met a
half-switched cell and ran 24 and 98 ps long. ``dco_select_flop`` and the
wider opening pull-up of ``dco_gated_clock_rise`` (section 2) bring the
largest borrow error to the figures of section 4.

A period across a change that takes the falling traversal of the old code
and the rising traversal of the new one lies outside the range of the two
periods by the difference of their high phases. At tt in band 20 the halves
of (21, 253) are 1168 and 1141 ps and those of (20, 511) 1175 and 1135 ps,
so such a period runs 6 ps over both, and no circuit of the code path can
bring the borrow error of that band under this floor.

Widening the turning pull-up in both cells also evened out the duty, but it
shortened the low phase of ``ring_in`` in band 30 by about 40 ps at ff_cold.
The window of cells 0 and 1 closes on the rise of ``line_in`` in band 30, so
the select of cell 0 then settled only 5 ps before it at ff_cold, and at tt
the select of cell 0 was not taken at all in a step down from band 30 (scratch
runs of bench ``dco_glitch``, schematic). The timing of
band 30 is therefore left as it was, and only the odd cell was changed.

Bench ``dco_glitch`` takes 8 to 20 CPU minutes a corner, against the 5
minutes planned. Every change needs three to four cycles of load latency and
two periods after it, and each run starts from standby so that the change can
be placed against the sampling edge. The twelve runs that find the sampling
edges and the periods hold about a third of the time steps, and the eleven
runs of changes the rest. Every time step costs 22 to 32 ms of CPU with
device bypass and 33 to 44 ms without it.

The run time is listed below, from the schematic. The CI run at commit 906fa7c
printed elapsed minutes. Scratch runs gss2, gtt2 and gff2 ran the present
schedule without device bypass and gave every figure of that CI run unchanged.
Scratch runs gss1, gtt1 and gff1 ran the present bench. Against the CI run
they moved no pulse figure of any case by more than 0.07 % of the new period,
``select_margin_ps`` by more than 0.06 ps or a period error by more than
1.1 ps. ``min_pulse_pct`` moved by +0.02, +0.01 and -0.03 % at ss_hot, tt and
ff_cold, and X of the middle band at ff_cold from 262 to 261.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - ss_hot
     - tt
     - ff_cold
   * - CI run, minutes
     - 13.4
     - 16.5
     - 24.5
   * - CI run, time steps
     - 24243
     - 29336
     - 35045
   * - gss2, gtt2, gff2, CPU minutes
     - 12.7
     - 14.8
     - 23.6
   * - gss2, gtt2, gff2, time steps
     - 22563
     - 27261
     - 32576
   * - gss1, gtt1, gff1, CPU minutes
     - 8.3
     - 10.9
     - 17.7
   * - gss1, gtt1, gff1, time steps
     - 22549
     - 27226
     - 33077
   * - r33_base_ss, r33_base_tt, r33_base_ff, CPU minutes
     - 11.2
     - 13.2
     - 19.3
   * - r33_sel_ss, r33_sel_tt, r33_sel_ff, CPU minutes
     - 12.2
     - 14.4
     - 19.9

The runs r33_base and r33_sel shared the machine with other ngspice runs, and
the same deck has read 13.2 and 15.5 CPU minutes at tt on a loaded machine
(runs r33_base_tt and r33_flop_tt), so their difference is not a change of
the bench's cost. The bench was not shortened. Its three corners take 44 to
47 CPU minutes in these runs, over the budget of 30 minutes.
