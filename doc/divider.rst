.. ---------------------------------------------------------------------------
.. divider.rst: feedback divider and retiming flop datasheet
.. ---------------------------------------------------------------------------

===========================
vertile divider datasheet
===========================

1. Design
=========

``div_tspc`` counts the rising edges of the DCO clock and raises ``fb_div``
once every N edges, for N from 4 to 16 on the pins ``n4`` .. ``n0``. Its
ratio latch is open during reset and at the terminal count, so a new N on
the pins takes effect at the next terminal count, and the first count after
reset is N. ``fb_div`` stays high for N/2 clocks. ``retime_flop`` retimes
``fb_div`` on the next rising clock edge as ``fb``, which drives the TDC and
the calibration arbiter. Both run from the clock tap of the DCO.

The logic uses N = 4 in calibration and in the fine band search, N = 16 at
the start of band search and N = 8 to 16 from the ratio table. Ratios 5 to 7
are never set.

2. Ports
========

The ports of the two cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 22 12 44

   * - Cell
     - Port
     - Direction
     - Function
   * - ``div_tspc``
     - ``clk``
     - in
     - DCO clock tap, rising edge counted
   * - ``div_tspc``
     - ``n4`` .. ``n0``
     - in
     - Ratio N, ``n4`` the most significant bit
   * - ``div_tspc``
     - ``rst``
     - in
     - Reset, high active. The ratio latch is open while it is high.
   * - ``div_tspc``
     - ``fb``
     - out
     - Divided clock (``fb_div`` in the benches)
   * - ``retime_flop``
     - ``clk``, ``d``, ``q``
     - in, in, out
     - Clock tap, ``fb_div`` in, retimed ``fb`` out
   * - both
     - ``VDD``, ``VSS``
     - supply
     - 1.8 V supply and ground

3. Testbench
============

``benches/divider.sp`` clocks both cells from the ``dco`` at its top code
(K = 30, F = 511), the fastest clock they see, with a
``sky130_fd_sc_hd__inv_4`` on ``out`` in place of the ``clk_buffer`` input
and the first two TDC line elements as the load on ``fb``. The schedule is
written in cycles of the top-code period, within about 1 % of it at each
corner, and every ratio change lands three quarters into a period, after
the fall of ``fb``.

The deck runs one window. The operating point holds the divider in reset
with the DCO stopped and N = 4 on the pins. The reset is released half a
cycle after the start and the DCO starts half a cycle later, so the first
count is checked at N = 4, as in calibration. N then changes once a period
in the order below, and every change must take effect at the next terminal
count. The change to 8 lands halfway through the first count. The window
ends at N = 4, as in the fine band search, which runs until the DCO stops
121 cycles after the start.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Period
     - N
     - Ratio bits that change at its terminal count
   * - First count
     - 4
     - none, set in reset
   * - 1
     - 8
     - ``n3`` rises, ``n2`` falls
   * - 2
     - 9
     - ``n0`` rises
   * - 3
     - 10
     - ``n1`` rises, ``n0`` falls
   * - 4
     - 11
     - ``n0`` rises
   * - 5
     - 12
     - ``n2`` rises, ``n1`` and ``n0`` fall
   * - 6
     - 16
     - ``n4`` rises, ``n3`` and ``n2`` fall
   * - 7
     - 13
     - ``n4`` falls, ``n3``, ``n2`` and ``n0`` rise
   * - 8
     - 14
     - ``n1`` rises, ``n0`` falls
   * - 9
     - 15
     - ``n0`` rises
   * - 10 to the end
     - 4
     - ``n3``, ``n1`` and ``n0`` fall

Every ratio from 8 to 16 has one whole period and 4 has the first count and
at least one whole period, and every bit of N moves both ways through the
ratio latch. The first count after reset is checked at N = 4 only, because
the reset opens the same latch as the terminal count. The small ratios come
first because the schedule drifts from the DCO by up to 2 % of the cycles
run, and a change three quarters into a period of N has about N/4 - 1
cycles of margin to the fall of ``fb`` before it and to the terminal count
after it.

``scripts/divider_count.py`` counts the clock edges between the rises of
``fb_div`` and of ``fb`` in every window. The first rise must follow the
reset by N edges (N + 1 for ``fb``), and every later rise must follow the
one before by the N on the pins at the terminal count that started the
period. ``count_errors`` adds up every wrong first count, every wrong
period, every period without exactly one fall and every period missing at
the end of a window. It is the figure of the row on wrong periods over N =
8 to 16, and it also holds the counts at N = 4, so a wrong count at 4 fails
that row as well. The script fails a run in which a ratio in use (4 or 8 to
16) has no whole period of either output, a window has no whole period, or
a window has fewer than 50 time steps a clock cycle.

The largest time step is a fifty-second of the schedule cycle, which keeps
at least 51 steps a clock cycle at every corner. The count is exact at any
step that resolves the clock edges. The step acts through the DCO period,
which the trapezoidal rule lengthens by about 1 %, so the divider is checked
at a clock within about 1 % of the top code. The top code is at least 1.28
times the highest output of 800 MHz (1022 MHz at ss_hot in the CI run at
commit 4105410). The clock the divider sees is printed as
``clock_mhz``. At tt a fifty-eighth of the cycle gave 1306.0 MHz and a
fifty-second 1305.4 MHz. The deck runs with KLU and device bypass.

The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``count_errors``
     - Wrong first counts and periods of ``fb_div`` and ``fb``
   * - ``periods_checked``, ``ratios_run``
     - Whole periods counted on both outputs, and the ratios among them
   * - ``fb_high_min_pct``
     - Shortest high phase of ``fb``, in % of its period
   * - ``retime_clk_to_q_ps``
     - Longest delay from a clock edge to the rise of ``fb``
   * - ``clock_mhz``
     - Mean clock frequency over the windows
   * - ``power_top_mw``, ``power_800_mw``
     - Supply power of the two cells at the top code, and scaled to 800 MHz

4. Results
==========

The figures below come from the schematic, in the runs ``signoff sim
signoff/vertile.toml divider --corner tt``, ``--corner ss_hot`` and
``--corner ff_cold`` of this deck. The CPU time is that of ``signoff sim``
on a machine that carried eight to twelve runs on its eight cores.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Wrong first counts and periods (``count_errors``)
     - 0
     - 0
     - 0
     - 0
   * - Periods checked on both outputs, ratios among them
     - 20, 10
     - 21, 10
     - 22, 10
     -
   * - Shortest high phase of ``fb`` (``fb_high_min_pct``)
     - 44.7 %
     - 44.9 %
     - 44.6 %
     -
   * - Clock to ``fb`` (``retime_clk_to_q_ps``)
     - 129.6 ps
     - 159.8 ps
     - 108.3 ps
     -
   * - Clock (``clock_mhz``)
     - 1305.4 MHz
     - 1020.1 MHz
     - 1656.2 MHz
     -
   * - Power at the top code, scaled to 800 MHz
     - 1.05, 0.64 mW
     - 0.76, 0.60 mW
     - 1.45, 0.70 mW
     -
   * - CPU time
     - 3.4 min
     - 3.4 min
     - 3.6 min
     -

The window held a second whole period at N = 4 on both outputs at ff_cold,
where the clock ran 1.0 % faster than the schedule cycle, and on one output
at ss_hot. The shortest high phase is that of N = 9, high for four of nine
cycles. A first version of the deck, with a second window reset at N = 8 and
58 steps a cycle, took 4.0 CPU minutes at tt and read no wrong period
either.
