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

Band 0 has no band below it, so there F runs below X - H down to 0.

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
     - REF, and synchronous reset of the stored error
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
     - (alpha + beta) e[n] - alpha e[n-1], 1/256 code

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
     - Compensation code X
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

``loop_logic`` holds the four blocks above:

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
     - X and H
   * - ``alpha``, ``beta``
     - in
     - 12, 12
     - Loop gains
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

``cosim_top`` packs ``loop_logic`` for ngspice's ``d_cosim`` through a
Verilator library that ``make logic`` builds as ``build/cosim/cosim_top.so``.
The Verilator shim of ngspice builds its bit masks in 32-bit integers, so no
port is wider than 32 bits. vlnggen orders the ports by Verilator's storage
width and not by declaration, so a deck must take the order from the
generated ``inputs.h`` and ``outputs.h``. ``d_cosim`` maps the first node of
each port to its most significant bit. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 62

   * - Port
     - Direction
     - Width
     - Bits, most significant first
   * - ``control``
     - in
     - 2
     - ``ref``, ``rst``
   * - ``tdc_q``
     - in
     - 32
     - ``q31`` .. ``q0``
   * - ``pass``
     - out
     - 30
     - ``pass29`` .. ``pass0``
   * - ``code``
     - out
     - 25
     - ``div_n4`` .. ``div_n0``, ``seg14`` .. ``seg0``, ``fine4`` .. ``fine0``

The ``pass`` port followed by the last 20 bits of ``code`` gives the DCO's
code inputs in its own port order. The generated headers list ``control``
before ``tdc_q`` and ``pass`` before ``code``.

5.2 Settings
------------

The settings are read once at start from ``loop_settings.hex`` in the
working folder of ngspice, one hexadecimal word a line, in the order listed
below.

.. list-table::
   :header-rows: 1
   :widths: 10 24 66

   * - Line
     - Setting
     - Bits used
   * - 1
     - Header
     - Must be ``5EED``
   * - 2
     - X
     - ``x_code``, 8:0
   * - 3
     - alpha
     - 11:0
   * - 4
     - beta
     - 11:0
   * - 5
     - N
     - ``ratio``, 4:0
   * - 6
     - K0
     - ``coarse_start``, 4:0
   * - 7
     - F0
     - ``fine_start``, 8:0
   * - 8
     - H
     - ``hysteresis``, 8:0
   * - 9
     - cross_enable
     - 0 or 1

A missing file, a wrong header or a ninth word other than 0 or 1 makes the
library print a line starting ``cosim_top:`` with the reason and end ngspice
with exit status 1. ``$fatal`` is not used there, because the shim frees the
Verilator context after setup and a ``$fatal`` or ``$finish`` then leaves
ngspice waiting for ever.

6. Verification
===============

The checks of the logic are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Content
   * - Icarus testbench (``tests/rtl/loop_logic_tb.sv``, run by ``tests/test_loop_logic.py``)
     - 55 known-answer cases: outputs known after reset, decode with
       bubbles, the code map with and without crossings (X = 511 from both band edges, K = 0 and K = 30
       under the largest correction), the DCO word at every F and every K,
       the filter's first steps and sign, and closed loops around a
       behavioural DCO (static error removed, locking across a band both
       ways, hysteresis in a guard gap, the runaway and the cycling over
       bands at X = 511 with crossings on and neither with them off, no wrap
       past either end of K)
   * - Cosimulation (``tests/test_cosim.py``)
     - ``build/cosim/cosim_top.so`` under ``d_cosim`` with digital sources
       only, six REF cycles (late, early, zero, a carry, a hold inside the
       hysteresis, a borrow) with X = 200 and H = 8, checked against codes
       worked by hand after every cycle, the same cycles with crossings off,
       and the refusal of bad settings. Swapped gains, a flipped error sign,
       a carry that leaves out X or a borrow that ignores H each fail it.
   * - Synthesis (``scripts/logic_power.py`` with ``flow/synth_logic.ys``)
     - Yosys onto sky130_fd_sc_hd at tt, then OpenSTA power at 50 MHz with
       every net toggling once in ten cycles

The synthesis run ``python3 scripts/logic_power.py build/work/logic/power``
gave 1425 cells, of which 109 are flops, 11741 um2 of cell area and
0.387 mW. These figures come from the synthesised netlist, without
placement or wiring.
