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

The figures below were read from the bench logs and `spec/values.csv` of the sign-off runs that `.ci/run` made on clean clones, with an empty HOME, with every bench at the three corners tt (1.8 V, 25 C), ss_hot (ss, 1.71 V, 125 C) and ff_cold (ff, 1.89 V, -40 C), and bench dco_cal also on six mismatch samples at tt. Every figure comes from the schematics, with estimated wire loads and no extraction. The last complete run, at commit 207fdea, ended SIGNOFF FAIL (exit 1, 522 tests passed, 114.7 minutes of wall time): the loop bench at tt stopped before its loop deck, because its fitted start drifted 294.6 ps a reference cycle against the 159.6 ps that keeps the TDC in range, so rows lock_typical and power, met in the run at commit 3f0aec6, had no value (`doc/failures.rst`, failure 81). Its calibration rows are given below; the DCO, TDC and divider circuits did not change after commit 3f0aec6, whose CI figures stand for them. Commit 0b467fd chooses the loop's start by period and runs the loop for 30 cycles. Its CI run was stopped after 7 minutes, because signoff starts the loop runs after every block bench and a loop run that long at tt cannot end inside CI's 120 minutes until the block benches meet their budgets (failure 83). The loop figures of that code come from scratch runs, named in the table.

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Highest DCO frequency at the spine (MHz) | at least 800 | 1307.9 | 1022.0 | 1660.5 | met on the schematic |
| Lowest DCO frequency at the spine (MHz) | at most 400 | 173.6 | 134.4 | 225.5 | met on the schematic |
| Largest fine period step, bands holding 800 MHz (ps) | at most 3 | 1.69 | 1.47 | 1.71 | met on the schematic |
| Fine range over coarse step, worst band | at least 1.3 | 1.79 | 1.65 | 1.82 | met on the schematic |
| Lowest duty cycle at the spine (%) | at least 45 | 51.50 | 49.80 | 52.07 | met on the schematic |
| Highest duty cycle at the spine (%) | at most 55 | 52.44 | 51.54 | 52.54 | met on the schematic |
| Shortest pulse during a coarse-code change (% of new period) | at least 45 | 46.72 | 47.27 | 46.44 | met on the schematic |
| Period rise across a coarse boundary after calibration, three standard errors added (ps) | at most 0 | -13.46 | -14.62 | -11.53 | met on the schematic (CI at commit 207fdea) |
| Same, six mismatch samples at tt (ps) | at most 0 | -3.66 (sample 5) | | | met in every sample, from -20.33 to -3.66 ps (CI at commit 207fdea) |
| Period drop across a coarse boundary after calibration (ps, stretch) | at most 3 | 23.32 | 28.48 | 21.46 | missed (stretch row) |
| Mean TDC step (ps) | at most 60 | 27.27 | 34.92 | 21.42 | met on the schematic |
| Largest TDC step error (LSB) | at most 0.9 | 0.34 | 0.42 | 0.47 | met on the schematic |
| Wrong divider periods, N = 4 and 8 to 16, DCO at its top code | at most 0 | 0 | 0 | 0 | met on the schematic |
| Failed checks of the self-checking logic bench | at most 0 | 0 | | | met, logic around the real-number model at tt |
| Cases run by the self-checking logic bench | at least 8 | 15 | | | met; one case (warm_start_crossing) is a listed miss of the bench |
| Outputs unknown after reset | at most 0 | 0 | | | met |
| Phase error over the last 5 cycles, typical corner (ps) | at most 100 | 41.9 | | | met in scratch run L2_tt (transistors with the co-simulated vertile_logic, N = 8, 30 cycles, g = 0.212); 18.6 in CI at commit 3f0aec6, no value in CI at commit 207fdea |
| Phase error over the last 5 cycles, every corner (ps) | at most 100 | 41.9 | 63.0 | no value | open: ss_hot from scratch run L_ss_hot (N = 11, 20 cycles); at ff_cold the fitted start of N = 11 drifted 234.7 ps a reference cycle against 141.4 allowed (failure 84) |
| Coarse-band crossings while locking | at least 1 | 1 | 1 | no value | open, as the row above |
| Power at 800 MHz in lock (mW) | at most 22 | 7.72 | | | met in scratch run L2_tt and in CI at commit 3f0aec6: 3.80 analog from a 3-cycle run at N = 16 and 3.92 for the whole synthesised vertile_logic |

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

The minutes below are the CPU minutes of each bench run in the CI run at commit 207fdea, as the bench printed them, with tdc as ngspice reported its analysis time and divider from the run at commit 3f0aec6. Sign-off ran six runs at once on the eight cores, with nothing else on the machine. `time` gave 469.3 user CPU minutes for the whole CI run and 114.7 minutes of wall time, against the 400 core-minutes and 80 minutes that CI aims at (open, `signoff/pending`). signoff starts runs in the order of the rows that read them, so the loop runs started about 61 minutes in, after every block bench. The loop figures are those of scratch runs of the loop bench at commit 0b467fd, made with `signoff sim` beside up to six other runs.

| Bench | tt | ss_hot | ff_cold | Budget, all corners |
|---|---|---|---|---|
| dco | 22.2 | 16.6 | 29.1 | 60 |
| dco_glitch | 13.1 | 11.1 | 18.3 | 30 |
| tdc | 5.6 | 5.8 | 5.8 | 15 |
| divider | 3.2 | 2.9 | 3.0 | 10 |
| dco_cal | 23.1 | 22.6 | 37.4 | 90 with samples |
| dco_cal, mismatch samples 1 to 6 | 30.1, 25.4, 26.6, 25.1, 26.6, 23.8 | | | |
| loop | 58.6 at 30 cycles (L2_tt: ratio choice 7.3, calibration 15.2, fit 8.3, loop deck 21.6, power run at N = 16 4.1) | 39.2 at 20 cycles (L_ss_hot) | 45.8, failed its start after its fit (L2_ff_cold) | 40 a corner |

The one-cell benches (varactor, coarse_step, arbiter, fine_stage, clk_buffer) take under 2 minutes each; they judge no row of the specification, so `signoff run` does not run them, and they are run with `signoff sim`.
