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

The figures below were read from the bench logs and `spec/table.md` of the sign-off run that `.ci/run` made on a clean clone at commit 3b21162, with every bench at the three corners tt (1.8 V, 25 C), ss_hot (ss, 1.71 V, 125 C) and ff_cold (ff, 1.89 V, -40 C), and bench dco_cal also on six mismatch samples at tt. Every figure comes from the schematics, with estimated wire loads and no extraction. The verdict of that run is SIGNOFF OPEN: every row that failed or was not measured stands in `signoff/pending` with its reason and best figure. Bench loop entered the sign-off configuration after that run, and its rows below come from scratch runs at tt.

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Highest DCO frequency at the spine (MHz) | at least 800 | 1308.3 | 1022.1 | 1660.0 | met on the schematic |
| Lowest DCO frequency at the spine (MHz) | at most 400 | 173.5 | 134.4 | 225.5 | met on the schematic |
| Largest fine period step, bands holding 800 MHz (ps) | at most 3 | 1.81 | 1.57 | 1.69 | met on the schematic, no step rising |
| Fine range over coarse step, worst band | at least 1.3 | 1.81 | 1.65 | 1.84 | met on the schematic |
| Lowest duty cycle at the spine (%) | at least 45 | 51.47 | 49.83 | 52.09 | met on the schematic |
| Highest duty cycle at the spine (%) | at most 55 | 52.45 | 51.55 | 52.54 | met on the schematic |
| Shortest pulse during a coarse-code change (% of new period) | at least 45 | 46.69 | 47.29 | 46.41 | met on the schematic |
| Period rise across a coarse boundary after calibration (ps) | at most 0 | -8.63 | -7.47 | -3.15 | met on the schematic |
| Same, six mismatch samples at tt (ps) | at most 0 | -2.83 (sample 1) | | | met on the schematic, the six samples from -10.54 to -2.83 ps |
| Period drop across a coarse boundary after calibration (ps, stretch) | at most 3 | 17.31 | 56.99 | 19.26 | missed (stretch row) |
| Mean TDC step (ps) | at most 60 | 27.09 | 34.81 | 21.41 | met on the schematic |
| Largest TDC step error (LSB) | at most 0.9 | 0.34 | 0.42 | 0.37 | met on the schematic |
| Wrong divider periods, N = 8 to 16, DCO at its top code | at most 0 | 0 | 0 | 0 | met on the schematic |
| Failed checks of the self-checking logic bench | at most 0 | 0 | | | met, logic around the real-number model at tt |
| Cases run by the self-checking logic bench | at least 8 | 13 | | | met; 14 cases since this change (bench logic, scratch run), one of them (warm_start_crossing) a listed miss |
| Outputs unknown after reset | at most 0 | 0 | | | met |
| Phase error over the last 5 cycles, typical corner (ps) | at most 100 | not yet from CI | | | missed: 111.3 in scratch run loop_tt6 (transistors with the co-simulated vertile_logic, schematic), which locked in frequency by cycle 9 but held about 110 ps of phase to cycle 20 |
| Coarse-band crossings while locking | at least 1 | not yet from CI | | | met at tt in scratch run loop_tt6 (1 while pulling in, none in the last 5 cycles); at ss_hot the bench fails its run (loop_ss2), so the row has no value there |
| Power at 800 MHz in lock (mW) | at most 22 | not yet from CI | | | met: 7.55 in scratch run loop_tt6 (3.79 analog over its last 5 cycles, 3.76 for the whole synthesised vertile_logic) |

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
| doc/ | DCO, TDC, calibration, loop and logic datasheets, the design review table and the failure notes |

## 5. Bench run times

The minutes below are the CPU minutes of each bench run in the CI run at commit 3b21162, as the bench printed them (dco, dco_glitch, dco_cal, tdc) or as ngspice reported its analysis time (divider). Sign-off ran six runs at once on the eight cores, and for its last 20 minutes a scratch loop run shared the machine. `time` gave 379.7 user CPU minutes for the whole CI run and 67.6 minutes of wall time. The benches took about 380 core-minutes against the 240 that CI aims at. Device bypass cut dco_cal's nine runs from 181 to 168 minutes and the shorter glitch runs cut dco_glitch from 54 to 43, but the unchanged benches dco, tdc and divider read 43 minutes more than in the CI run at commit 906fa7c (30.8 against 39.3 minutes for dco at tt), so a bench's CPU minutes move by a quarter with the load on the machine. The loop enters CI with this change; its minutes below come from scratch runs, and at ff_cold its calibration alone takes 18 CPU minutes, so the whole CI will run over the budget until the benches are cut.

| Bench | tt | ss_hot | ff_cold | In CI |
|---|---|---|---|---|
| dco | 39.3 | 30.7 | 48.2 | yes |
| dco_glitch | 12.9 | 10.6 | 19.1 | yes |
| tdc | 11.1 | 10.1 | 11.6 | yes |
| divider | 6.1 | 6.2 | 6.7 | yes |
| dco_cal | 12.5 | 13.1 | 32.4 | yes |
| dco_cal, mismatch samples 1 to 6 | 27.2, 12.7, 17.9, 14.6, 18.4, 18.7 | | | yes |
| logic | 0.3 (no corner) | | | yes |
| loop | 38.7 (scratch run loop_tt6, 20 cycles: calibration 7.8, probe 0.6, fit 4.4, TDC fit 1.0, loop deck 25.1) | 37.8 (scratch run loop_ss2, loop deck 23.3) | 24.3 up to the loop deck in an earlier run (calibration 18.1) | from this change, not yet timed in CI |

The one-cell benches (varactor, coarse_step, arbiter, fine_stage, clk_buffer) take under 2 minutes each; they judge no row of the specification, so `signoff run` does not run them, and they are run with `signoff sim`.
