.. ---------------------------------------------------------------------------
.. tdc.rst: flash delay-line TDC datasheet
.. ---------------------------------------------------------------------------

======================
vertile TDC datasheet
======================

1. Design
=========

The TDC measures the lead of ``fb`` over ``ref`` with a line of 32 slices and
gives a thermometer word ``q31`` .. ``q0``. The SPICE level is
``spice/tdc.spice``. The line carries two complementary rails, one rising and
one falling for a rising ``fb``. Every ``tdc_slice`` inverts both rails and
hands them on crossed, so the rail that rises at the input of one slice also
rises at the input of the next. The sampler of every slice is wired the same
way round, with its plus input on the rising rail and its minus input on the
falling rail, and it decides on the crossing of the two. Every slice therefore
makes the same decision on the same pair of edges, and the mean step is the
mean of the rise and fall delays of one inverter.

The two rails are brought into step at the entry. ``tdc_split`` buffers the
pin, drives one rail through an inverter and the other through an always-on
pass gate of about the same delay, and ends in a line stage whose outputs are
held together by two small cross-coupled inverters. Along the line the rails
stay apart by the difference of the rise and fall delays of one inverter. At
tt the rising rail lags by 3.6 ps at even slices and leads by 2.4 ps at odd
slices. The crossing that the sampler compares still advances by the mean of
the two delays at every slice, and only the small change of its common mode
makes the code widths alternate slightly (section 5).

The sampler is a precharged sense amplifier strobed by the rise of ``strobe``.
An SR latch behind it holds ``q`` through the precharge, so the word stays
valid until the next strobe. ``q`` is 1 when the edge of ``fb`` had reached
the slice input when the sampler decided.

``ref`` enters through a second ``tdc_split``, so both pins carry the same
load and the two input buffers cancel. Its falling rail runs through nine line
elements (``tdc_delay``) and the strobe driver (``tdc_strobe_driver``) into
the strobe spine. One more element hangs on the fourth node as a load and
trims the strobe by about half an LSB, so that the centre of code 16 lies at
zero lead at every corner. ``fb`` stays high for about half a reference period
after the terminal count of the divider, so a lead of up to about 10 ns reads
full scale and never wraps to a low code.

The end of the line is loaded by one ``tdc_delay`` on each rail, so slice 31
drives the same load as the others. Each line inverter has a 4.0 um NMOS and a
9.4 um PMOS, which keeps the step under 30 ps at tt where self load dominates.

2. Ports
========

The ports of the ``tdc`` subcircuit are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - ``fb``
     - in
     - Divider output, rising edge measured. One ``tdc_split`` input.
   * - ``ref``
     - in
     - Reference clock. The strobe follows its rising edge.
   * - ``q31`` .. ``q0``
     - out
     - Thermometer word, ``q0`` first. Each output drives one logic input.
   * - ``VDD``, ``VSS``
     - supply
     - 1.8 V supply and ground.

The leaf cells are listed below with their transistor counts. The TDC holds
907 transistors.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 52

   * - Cell
     - Instances
     - Devices each
     - Function
   * - ``tdc_split``
     - 2
     - 16
     - Input buffer, first stage (an inverter on one rail and a pass gate on the other), then a line stage with cross-coupling
   * - ``tdc_slice``
     - 32
     - 26
     - Two line inverters, sense amplifier, hold latch and output inverter
   * - ``tdc_delay``
     - 13
     - 3
     - One line inverter with the sampler gate load of a slice, for the strobe path and the line ends
   * - ``tdc_strobe_driver``
     - 1
     - 4
     - Two-stage driver into the strobe spine of 32 samplers

3. Coding
=========

The code is the number of ones in the word. A larger lead of ``fb`` gives a
larger code. Code 16 is centred on zero lead, where ``fb`` and ``ref`` cross
VDD/2 at the pins at the same instant. ``tdc_decode`` forms the signed error
as 16 minus the code, so a locked loop settles inside code 16 and its static
phase error is the offset of that code centre.

4. Testbench
============

``scripts/tdc_bench.py`` drives ``fb`` and ``ref`` through kit inverters
(``sky130_fd_sc_hd__inv_2``) and loads every output with a
``sky130_fd_sc_hd__inv_1`` and 3 fF of route. A short first run reads a lead
of 1 ns and times the line and the strobe path, and from them the bench
places a grid of leads. The grid steps by a tenth of the estimated LSB, from
2.5 LSB above the estimated threshold of slice 31 to 2.5 LSB below that of
slice 0, in about 380 points. Every point is one cycle of a sweep in which
``fb`` stays high until the strobe of the earliest point has decided, and
the cycle is long enough for its falling edge to leave the line before the
next strobe.

Only the points near a code edge are simulated, and only the edges that set
the figures are taken to one grid point. The first pass reads four leads of
1, 2, 5 and 10 ns with ``fb`` held high past the strobe, which must all read
32, and then every eighth grid point. The second and third passes take the
middle of every interval between sampled points across which the code steps,
until every code edge lies within two grid points and every code width is
known to 0.2 LSB. Each later pass takes the middle of every interval still
wider than one point on three kinds of edge: the two end edges, which set
the mean step, the edges of the code with the largest error, and the edges
of every code whose error could exceed that largest error by more than 0.15
LSB. The passes end when none is left, after one to three more. Each
pass after the first starts with one more full-scale read at 1 ns and takes
its points in falling order of lead, at the cycle and ``fb`` width of the
first pass, so every sample is taken as in the whole sweep. About 117 grid
samples stand in for the 380 cycles of the whole sweep, against about 145
when every edge was taken to one point.

The grid step and the bound of 0.15 LSB set the error of ``dnl_lsb``. The
code with the largest error has both edges within one grid step, so its
width, and with it ``dnl_lsb``, is read as the whole sweep would read it, to
0.1 LSB. No other code can exceed it by more than ``dnl_bound_lsb``, at most
0.15 LSB, so the largest error of the line lies between ``dnl_lsb`` less 0.1
and ``dnl_lsb`` plus ``dnl_bound_lsb``. The time integration adds up to 0.16
LSB (section 5), so any value up to 0.59 shows that the limit of 0.9 is met.
The mean step rests on the two end edges and is known to 0.01 LSB. The other
code widths, and with them ``code_min_ps`` and ``code_max_ps`` where they do
not belong to the code with the largest error, are known to 0.2 LSB, as is
the centre of code 16, which no row reads. A step of 0.2 LSB over the whole
grid took 112 samples but read 0.57 at ff_cold, where the CI run at commit
4105410 read 0.37, and with its error of 0.36 LSB it could not show that the
limit is met.

The decks run with method trap, KLU and device bypass. Bypass takes the same
time steps. On the first pass at tt it moved no lead by more than 0.4 ps and
no code, and saved 19 % of the CPU time (2.56 against 3.14 minutes).

``scripts/tdc_measure.py`` takes the lead at the pins and the word 1 ns after
each strobe, and fits the leads to a straight line over their grid points.
Every point that was not simulated takes the code of the sampled points around
it, and in an interval still two points wide the code of the later one, as if
the edge lay next to the last point that reached it. The code-density count
over the grid is therefore the count of the whole sweep at every edge taken to
one point, and within one point at the others, wherever the code falls
monotonically with the lead. A code can flicker close to its edge (one sample
of the whole sweep at tt read 29, 28 and 29 over 8 ps), and there the edge is
taken at the last point that reached it, which moves a code width by one grid
step at most. The script rejects an unresolved bit, a sweep that does not run
from code 0 to code 32, a code edge not resolved to two grid points, uneven
leads, and a code with the largest error whose width is not known to a tenth
of the LSB. It prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - ``lsb_ps``
     - Mean width of codes 1 to 31
   * - ``dnl_lsb``, ``dnl_code``
     - Largest error of a code width from the mean, and its code. A missing
       code counts as 1.
   * - ``dnl_bound_lsb``
     - The most by which the error of any code can exceed ``dnl_lsb``, from
       the grid step alone
   * - ``offset_ps``, ``offset_lsb``
     - Lead at the centre of code 16, positive when ``fb`` is early
   * - ``full_scale_errors``
     - Full-scale reads that gave less than 32
   * - ``bubbles``
     - Words that are not a thermometer code
   * - ``sweep_samples``, ``passes``
     - Grid points simulated, and the passes that took them
   * - ``ngspice_minutes``
     - CPU minutes of the ngspice runs of the bench

5. Results
==========

The figures below come from the schematic, in the runs ``signoff sim
signoff/vertile.toml tdc --corner tt``, ``--corner ss_hot`` and ``--corner
ff_cold`` of the present bench. The CPU time is that of the ngspice runs
(``ngspice_minutes``) on a machine that carried eight to twelve runs on its
eight cores.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Mean step (``lsb_ps``)
     - 27.27 ps
     - 34.92 ps
     - 21.42 ps
     - 60 ps, 30 ps at tt
   * - Largest step error (``dnl_lsb``)
     - 0.34
     - 0.42
     - 0.47
     - 0.9
   * - Code of the largest error
     - 1
     - 23
     - 1
     -
   * - Most by which any code can exceed it (``dnl_bound_lsb``)
     - 0.10
     - 0.11
     - 0.14
     -
   * - Narrowest and widest code
     - 18.2, 36.4 ps
     - 23.1, 49.5 ps
     - 12.6, 31.5 ps
     -
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
   * - Centre of code 16 (``offset_ps``)
     - +1.0 ps
     - -1.1 ps
     - +3.8 ps
     -
   * - Centre of code 16 (``offset_lsb``)
     - +0.04
     - -0.03
     - +0.18
     - within 1
   * - Full-scale errors at 1, 2, 5 and 10 ns
     - 0
     - 0
     - 0
     - 0
   * - Grid step, samples with full-scale reads, passes
     - 2.6 ps, 127, 6
     - 3.3 ps, 130, 6
     - 2.1 ps, 122, 4
     -
   * - CPU time
     - 7.4 min
     - 6.5 min
     - 7.5 min
     -

The CI run at commit 4105410 took every code edge to one point of the same
grid and read 27.09, 34.81 and 21.41 ps and 0.34, 0.42 and 0.37 at tt,
ss_hot and ff_cold, in 7.1, 7.2 and 7.5 CPU minutes with six runs at once
and about 150 samples a corner. The two readings of the largest error at
ff_cold differ by one grid step, which is the resolution of each. A sample
cost 3.0 to 3.7 s of CPU time in these runs, with bypass, and 2.8 to 3.0 s
in the CI run, without it. At the CI run's rate, less the 19 % that bypass
saves, the present bench would take about 4.8, 5.1 and 4.9 minutes at tt,
ss_hot and ff_cold, about 14.8 in all against the 15 budgeted.

The error of the numerical integration was measured at tt on a sweep of 1.5 ps
steps around code 16. Against ``reltol=1e-4`` the thresholds of the bench
settings moved by up to 4.5 ps, about 0.16 LSB, which adds to the bound of the
sweep step.

Two departures from an even line remain. Code 1 is wider than the others by
0.3 to 0.5 LSB at every corner and gives the largest error at tt and
ff_cold. It
stayed so with a dummy slice ahead of slice 0 and with the input buffer, and
the strobe does not move the rail crossings before it fires, so its cause is
not yet known. Code widths also alternate by
up to 0.3 LSB, most at ss_hot, because the rails stay apart by the difference
of the rise and fall delays and the sign of that skew alternates from slice to
slice. Cross-coupling in every slice removes the alternation but slows the
line to a 31 ps step at tt.
