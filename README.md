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

The figures below were read from the bench logs of the sign-off run that `.ci/run` made on a clean clone at commit 1a6be3b, with every bench at the three corners tt (1.8 V, 25 C), ss_hot (ss, 1.71 V, 125 C) and ff_cold (ff, 1.89 V, -40 C). Every figure comes from the schematics, with estimated wire loads and no extraction. The verdict of that run is SIGNOFF OPEN: every row listed as met passed, and every row that is open failed as listed. Every row that is not met stands in `signoff/pending` with its reason and best figure. The calibration, closed-loop, model, noise, logic bench and flow rows have no bench in the sign-off configuration.

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Highest DCO frequency at the spine (MHz) | at least 800 | 1306.2 | 1019.7 | 1658.2 | met on the schematic |
| Lowest DCO frequency at the spine (MHz) | at most 400 | 174.3 | 135.1 | 226.4 | met on the schematic |
| Largest fine period step, bands holding 800 MHz (ps) | at most 3 | 1.87 | 1.72 | 1.85 | met on the schematic; largest rise 0, 0 and 0.10 ps, under the figure's 0.3 ps error |
| Fine range over coarse step, worst band | at least 1.3 | 1.71 | 1.65 | 1.70 | met on the schematic |
| Lowest duty cycle at the spine (%) | at least 45 | 50.60 | 53.05 | 53.45 | met on the schematic |
| Highest duty cycle at the spine (%) | at most 55 | 51.91 | 53.26 | 54.11 | met on the schematic |
| Shortest pulse during a coarse-code change (% of new period) | at least 45 | 46.12 | 46.54 | 44.82 | missed at ff_cold |
| Mean TDC step (ps) | at most 60 | 27.10 | 34.81 | 21.41 | met on the schematic |
| Largest TDC step error (LSB) | at most 0.9 | 0.34 | 0.42 | 0.37 | met on the schematic |
| Wrong divider periods, N = 8 to 16, DCO at its top code | at most 0 | 0 | 0 | 0 | met on the schematic |
| Period rise across a coarse boundary after calibration (ps) | at most 0 | not in CI | | | -14.9 at ss_hot in a scratch run on earlier cells; 3.93 at tt with mismatch, sample 1, outside CI |
| Phase error over the last 10 cycles, typical corner (ps) | at most 100 | not in CI | | | 17.5 in the settling run of a scratch run |
| Coarse-band crossings while locking | at least 1 | not in CI | | | 3 in the settling run of a scratch run |
| Power at 800 MHz in lock (mW) | at most 22 | not in CI | | | 5.16 in a two-cycle transistor check |

The TDC and divider figures at tt, ss_hot and ff_cold match those of the scratch run val6 of the same benches. The model, noise, relock, ratio-step, peaking, bandwidth, logic bench and flow rows are not built yet and are listed in `signoff/pending`.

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

The closed loop takes too long for CI and runs one corner at a time from `benches/long.toml`, which also reaches the calibration bench (`SAMPLES=6` adds its mismatch samples):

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
| benches/ | ngspice decks, and `long.toml`, the configuration of the benches kept out of CI |
| scripts/ | command benches, measurements, calibration, and `deck.py`, which holds the DCO code pins, the deck writer and the ngspice failure rule |
| flow/ | synthesis and power scripts of the logic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the RTL testbench and the behavioural stand-ins of the loop bench |
| doc/ | DCO, TDC, calibration, loop and logic datasheets, the design review table and the failure notes |

## 5. Bench run times

The minutes below are the ngspice minutes that each bench printed in the CI run at commit 1a6be3b, summed over its runs, which ran one after another. They are wall minutes of runs that shared the eight cores with the other benches of the run and, for part of the time, with two scratch calibration runs, so they are longer than the same runs alone: unloaded scratch runs of the same benches took 45.7, 37.0 and 52.8 minutes for dco, 19.0, 14.6 and 28.7 for dco_glitch, about 6 a corner for tdc and about 4 for divider. `time` gave 269.7 user CPU minutes for the whole CI run, 78.8 minutes of wall time. The benches in CI took about 225 core-minutes alone at that commit, under the 240 that CI aims at. dco_cal has entered CI since, with nine runs of 13.1 to 43.5 CPU minutes each, so CI now needs more than the 240. The loop stays out of CI. The minutes of dco_cal and the loop come from single runs (`signoff sim` of a scratch configuration, or `make loop`), and those of dco_cal are the CPU minutes that the bench printed, ngspice included.

| Bench | tt | ss_hot | ff_cold | In CI |
|---|---|---|---|---|
| dco | 62.1 | 51.2 | 78.5 | yes |
| dco_glitch | 28.8 | 24.4 | 36.1 | yes |
| tdc | 15.3 | 15.2 | 13.5 | yes |
| divider | about 4 (scratch run, alone) | about 4 | about 4 | yes |
| dco_cal | 13.7 (run cal_samples) | 13.1 (run cal_corners) | 43.5 (run cal_corners) | yes |
| dco_cal, each mismatch sample | 15.1 to 20.2 (runs cal_samples and cal_manual, samples 1 to 3, 5 and 6) | | | yes |
| loop | 44.5 CPU (scratch run: calibration 12.2, fit 2.3, TDC fit 1.0, settling 0.1, ten transistor cycles 28.9) | not run | not run | no |

The one-cell benches (varactor, coarse_step, arbiter, fine_stage, clk_buffer) take under 2 minutes each; they judge no row of the specification, so `signoff run` does not run them, and they are run with `signoff sim`.
