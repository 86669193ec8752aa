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

The figures below were read from the bench logs and `spec/table.md` of the sign-off run that `.ci/run` made on a clean clone at commit 4105410, with an empty HOME, with every bench at the three corners tt (1.8 V, 25 C), ss_hot (ss, 1.71 V, 125 C) and ff_cold (ff, 1.89 V, -40 C), and bench dco_cal also on six mismatch samples at tt. Every figure comes from the schematics, with estimated wire loads and no extraction. The verdict of that run is SIGNOFF OPEN (exit 0, 489 tests passed, 17 of 31 rows met): every row that failed or was not measured stands in `signoff/pending` with its reason and best figure.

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
| Cases run by the self-checking logic bench | at least 8 | 14 | | | met; one case (warm_start_crossing) is a listed miss of the bench |
| Outputs unknown after reset | at most 0 | 0 | | | met |
| Phase error over the last 5 cycles, typical corner (ps) | at most 100 | 39.3 | | | met (transistors with the co-simulated vertile_logic, N = 16, schematic) |
| Phase error over the last 5 cycles, every corner (ps) | at most 100 | 39.3 | 2.5 (N = 10) | no value | missed: at ff_cold the bench's 45-minute limit stopped the run in its calibration; outside CI the loop there never left acquisition (scratch run loop_ff9, 404.8 ps) |
| Coarse-band crossings while locking | at least 1 | 1 | 1 (N = 10) | no value | open: met at tt and ss_hot, with none in the last 5 cycles; no value at ff_cold, where the run was stopped |
| Power at 800 MHz in lock (mW) | at most 22 | 7.72 | | | met: 3.80 analog over the last 5 cycles (with 0.00003 for the parked replica) and 3.92 for the whole synthesised vertile_logic |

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

The minutes below are the CPU minutes of each bench run in the CI run at commit 4105410, as the bench printed them (dco, dco_glitch, dco_cal, tdc, loop) or as ngspice reported its analysis time (divider). Sign-off ran six runs at once on the eight cores, with nothing else on the machine. `time` gave 440.8 user CPU minutes for the whole CI run and 101.7 minutes of wall time, against the 400 core-minutes and 80 minutes that CI aims at; cutting the benches to their budgets is open. Sign-off starts a bench's runs in the order of the rows that need them, so the loop runs, whose rows come after every block row, started 56 minutes into the CI run. The loop bench has a 45-minute limit so that the whole run ends inside CI's time, and at ff_cold it stopped the run in its calibration.

| Bench | tt | ss_hot | ff_cold | In CI |
|---|---|---|---|---|
| dco | 38.4 | 31.4 | 47.0 | yes |
| dco_glitch | 13.5 | 11.7 | 19.0 | yes |
| tdc | 7.1 | 7.2 | 7.5 | yes |
| divider | 4.9 | 4.2 | 4.3 | yes |
| dco_cal | 12.1 | 12.7 | 29.1 | yes |
| dco_cal, mismatch samples 1 to 6 | 23.9, 11.8, 15.8, 12.3, 15.0, 14.3 | | | yes |
| logic | 0.3 (no corner) | | | yes |
| loop | 26.8 (ratio choice 1.1, calibration 6.5, fit 4.2, loop deck 13.5) | 32.1 at N = 10 (ratio choice 5.0, calibration 8.5, fit 5.2, loop deck 11.7) | stopped at its 45-minute limit; 76.7 in scratch run loop_ff9 with the parked replica in its loop deck | yes |

The one-cell benches (varactor, coarse_step, arbiter, fine_stage, clk_buffer) take under 2 minutes each; they judge no row of the specification, so `signoff run` does not run them, and they are run with `signoff sim`.
