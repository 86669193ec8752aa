# vertile

vertile is a per-tile clock generator for a many-tile accelerator on SKY130. It is an integer-N all-digital PLL that multiplies a 50 MHz reference by N = 8 to 16, giving 400 to 800 MHz at 1.8 V (5 % either way) from -40 to 125 C, for tiles that change frequency under dynamic voltage and frequency scaling.

Its ring DCO cascades a coarse stage of 31 cells and a fine stage of 511 NAND varactor units, set by 15 equal thermometer segments of 32 units over five binary bits. The fine range of each coarse band overlaps the next band. A replica DCO and a two-flop arbiter measure that overlap as a compensation code X, and the loop filter adds X at every coarse transition, so the code-to-period map is monotonic and the loop crosses coarse bands while it tracks.

## 1. Block diagram

```
            +-------------------- logic (SystemVerilog, REF domain) -----------------------+
            | tdc_decode -> loop_filter (PI) -> code_map (K, F, X, H) -> code_register      |
            +-----^--------------------------------------------------------+---------------+
                  | tdc_q[31:0]                      pass[29:0], seg[14:0], fine[4:0] | load = REF
  REF --+--> tdc (32 slices) <--- fb ---+                                  v
        |                              |              +--------------------------+
        |                        retime_flop <--------| dco (main)               |--> clk_buffer --> CKOUT (150 fF)
        |                              ^              | code word taken after a  |
        |                              +-- div_tspc <-| synchronised load edge,  |
        |                                             | enable, coarse x31, fine |
        |                                             +--------------------------+
        |       replica dco, div_tspc, retime_flop --> cal_arbiter <-- main fb (calibration)
        +---------------------------------------------------------------------------------
```

## 2. Results

The figures below were read from the bench logs and `spec/values.csv` of the sign-off runs that `.ci/run` made on clean clones, with an empty HOME, with every bench at the three corners tt (1.8 V, 25 C), ss_hot (ss, 1.71 V, 125 C) and ff_cold (ff, 1.89 V, -40 C), and bench dco_cal also on six mismatch samples at tt. Every figure comes from the schematics, with estimated wire loads and no extraction. The last complete run, at commit 6221a4e, ended SIGNOFF OPEN (exit 0, 525 tests passed, 99.0 minutes of wall time): every row that is not listed in `signoff/pending` was met, the loop among them at tt on the transistor run with the co-simulated `vertile_logic` (N = 8, 30 cycles). Rows lock_corners and band_crossing stay open because the loop bench at ff_cold fails its start before its loop deck (`doc/failures.rst`, failure 84); at ss_hot both were met in that run. The locked rows now also require the lock flag raised (lock_typical and lock_corners), crossings made while tracking (band_crossing) and calibration at any ratio (monotonic and monotonic_mismatch); the benches do not measure those parts yet, and `signoff/pending` lists each (lock_flag, tracking_crossing, monotonic_any_ratio).

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Highest DCO frequency at the spine (MHz) | at least 800 | 1307.9 | 1022.0 | 1660.5 | met on the schematic |
| Lowest DCO frequency at the spine (MHz) | at most 400 | 173.6 | 134.4 | 225.5 | met on the schematic |
| Largest fine period step, bands holding 800 MHz (ps) | at most 3 | 1.69 | 1.47 | 1.71 | met on the schematic |
| Fine range over coarse step, worst band | at least 1.3 | 1.79 | 1.65 | 1.82 | met on the schematic |
| Lowest duty cycle at the spine (%) | at least 45 | 51.50 | 49.80 | 52.07 | met on the schematic |
| Highest duty cycle at the spine (%) | at most 55 | 52.44 | 51.54 | 52.54 | met on the schematic |
| Shortest pulse during a coarse-code change (% of new period) | at least 45 | 46.72 | 47.27 | 46.44 | met on the schematic |
| Period rise across a coarse boundary from 400 to 800 MHz after calibration at any ratio, three standard errors added (ps) | at most 0 | -13.46 | -14.62 | -11.53 | met on the schematic after calibration at the 800 MHz target; calibration at the other ratios is not run (`signoff/pending`, monotonic_any_ratio) |
| Same, six mismatch samples at tt (ps) | at most 0 | -3.66 (sample 5) | | | met in every sample, from -20.33 to -3.66 ps, after calibration at the 800 MHz target only |
| Period drop across a coarse boundary after calibration (ps, stretch) | at most 3 | 23.32 | 28.48 | 21.46 | missed (stretch row) |
| Mean TDC step (ps) | at most 60 | 27.27 | 34.92 | 21.42 | met on the schematic |
| Largest TDC step error (LSB) | at most 0.9 | 0.34 | 0.42 | 0.47 | met on the schematic |
| Wrong divider periods, N = 4 and 8 to 16, DCO at its top code | at most 0 | 0 | 0 | 0 | met on the schematic |
| Failed checks of the self-checking logic bench | at most 0 | 0 | | | met, logic around the real-number model at tt |
| Cases run by the self-checking logic bench | at least 8 | 15 | | | met; one case (warm_start_crossing) is a listed miss of the bench |
| Outputs unknown after reset | at most 0 | 0 | | | met |
| Phase error over the last 5 cycles, lock flag raised, typical corner (ps) | at most 100 | 41.9 | | | the figure passes, on transistors with the co-simulated vertile_logic (N = 8, start (19, 506), lock (20, 257), 30 cycles, g = 0.212), but it is read without the lock flag, which 30 cycles cannot raise (`signoff/pending`, lock_flag) |
| Phase error over the last 5 cycles, lock flag raised, every corner (ps) | at most 100 | 41.9 | 41.7 | no value | open: read without the lock flag, as the row above; below 100 ps at tt and ss_hot (N = 11, start (27, 161), 30 cycles); at ff_cold the fitted start of N = 11 drifted 234.7 ps a reference cycle against 141.4 allowed, so the bench stopped before its loop deck (failure 84) |
| Coarse-band crossings while tracking, before the last 5 cycles | at least 1 | 1 | 1 | no value | open, as the row above; one crossing and none in the last 5 cycles at tt and ss_hot, counted in any mode and not only in tracking (`signoff/pending`, tracking_crossing) |
| Power at 800 MHz in lock (mW) | at most 22 | 7.72 | | | met: 3.80 analog from a 3-cycle run at N = 16 and 3.92 for the whole synthesised vertile_logic |

The model, noise, relock, ratio-step, peaking, bandwidth and flow rows are not built yet and are listed in `signoff/pending`.

## 3. Use

The project needs the tools of the `chip` machine (ngspice, xschem, Verilator, Icarus Verilog, Yosys, OpenSTA), the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the sign-off command of this workplace. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Set up the Python packages, build everything and run the tests:

```
python3 -m pip install -r requirements.txt
make all && make test
```

Sign off, every bench at every corner:

```
signoff run signoff/vertile.toml
```

`.ci/run` does both from a clean clone and prints `signoff/pending`. While designing, one bench runs at one corner with `signoff sim signoff/vertile.toml BENCH --corner tt`.

Calibration and the transistor loop also run alone at one corner (`SAMPLES=6` adds the calibration's mismatch samples):

```
make dco_cal CORNER=tt
make loop CORNER=tt
```

## 4. Layout of the repository

The folders of the repository are listed below.

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, each size's reason as text beside its device |
| spice/ | hand-written SPICE levels: dco, replica, tdc |
| rtl/ | loop logic in SystemVerilog and the co-simulation wrapper |
| benches/ | ngspice decks of the one-cell benches and of the divider and TDC |
| scripts/ | command benches, measurements, calibration, and `deck.py`, which holds the DCO code pins, the deck writer and the ngspice failure rule |
| flow/ | synthesis and power scripts of the logic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the RTL and model testbenches, and the planted faults |
| doc/ | DCO, TDC, divider, calibration, loop and logic datasheets, the design review table and the failure notes |

## 5. Bench run times

The minutes below are the CPU minutes of each bench run in the CI run at commit f8a0059 (a clean clone with an empty HOME and the shared lock beside it, SIGNOFF OPEN, exit 0, 525 tests passed), as the bench printed them, with divider as ngspice reported its analysis time. Sign-off ran six runs at once on the eight cores, with nothing else on the machine; a run may hold two decks at once (`doc/failures.rst`, failure 85), so up to twelve ngspice processes shared the cores and each bench's CPU minutes read higher than in a run with one deck a bench. `time` gave 567.6 user CPU minutes for the whole CI run and 79.1 minutes of wall time, against the 480 core-minutes and 80 minutes of the architecture's simulation budget (open, `signoff/pending`). signoff starts runs in the order of the rows that read them, and the loop rows come first, so the three loop runs start at once beside three dco_cal runs. The same benches read far more in other CI runs: 689.6 CPU minutes and 95.6 minutes of wall time at commit 6f7bb42, and 789.9 and 111.8 at commit 2b963dc, which ended SIGNOFF FAIL because signoff stopped the loop at tt at its time-out of 75 minutes, 16.9 minutes into its loop deck, after its calibration took 43.2 minutes (failure 86); that time-out is now 100 minutes. The budgets are those of the architecture for the whole bench over its runs.

| Bench | tt | ss_hot | ff_cold | Budget, all runs |
|---|---|---|---|---|
| dco | 21.1 | 16.3 | 33.2 | 60 |
| dco_glitch | 14.4 | 13.1 | 22.6 | 30 |
| tdc | 7.9 | 7.8 | 8.1 | 15 |
| divider | 3.6 | 3.6 | 3.9 | 10 |
| dco_cal | 22.6 | 22.2 | 40.4 | 150 with samples |
| dco_cal, mismatch samples 1 to 6 | 31.4, 26.9, 27.8, 26.7, 29.2, 27.1 | | | |
| loop | 62.4 (53.5 wall: ratio choice 7.1, calibration 15.8, fit 9.2, loop deck 22.7, power run at N = 16 4.9 beside it) | 49.5 (41.7 wall) | about 47.7, failed its start after its fit | 50 a corner |

The one-cell benches (varactor, coarse_step, arbiter, fine_stage, clk_buffer) take under 2 minutes each; they judge no row of the specification, so `signoff run` does not run them, and they are run with `signoff sim`.
