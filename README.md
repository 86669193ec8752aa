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

The table below is `build/signoff/vertile/spec/table.md` of the sign-off run made by `.ci/run` on this repository at commit ba04419, with every bench at the three corners tt (1.8 V, 25 C), ss_hot (ss, 1.71 V, 125 C) and ff_cold (ff, 1.89 V, -40 C). Every figure comes from the schematics, with estimated wire loads and no extraction. The verdict of that run is SIGNOFF OPEN: each row that is not met stands in `signoff/pending` with its reason and best figure. The closed loop, calibration, model, noise, logic bench and flow rows have no bench in the sign-off configuration yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest DCO frequency at the 150 fF clock spine | at least 800 | 968.73 | MHz | ss_hot | 968.73 | 1550.3 | met on the schematic |
| Lowest DCO frequency at the 150 fF clock spine | at most 400 | 223.45 | MHz | ff_cold | 133.62 | 223.45 | met on the schematic |
| Largest period step between adjacent fine codes, band holding 800 MHz | at most 3 | 5.4858 | ps | ss_hot | 1.392 | 5.4858 | missed on the schematic |
| Fine range over coarse step, worst coarse band | at least 1.3 | 1.6445 |  | ss_hot | 1.6445 | 1.669 | met on the schematic |
| Lowest duty cycle at the clock spine, 400 and 800 MHz | at least 45 | 47.15 | % | ss_hot | 47.15 | 49.362 | met on the schematic |
| Highest duty cycle at the clock spine, 400 and 800 MHz | at most 55 | 51.211 | % | ff_cold | 50.608 | 51.211 | met on the schematic |
| Shortest output pulse during coarse-code changes, share of the new period | at least 45 | 39.54 | % | ff_cold | 39.54 | 40.765 | missed on the schematic |
| Largest period rise across any coarse boundary after calibration | at most 0 |  | ps |  |  |  | not measured |
| Largest period rise across any coarse boundary after calibration, with mismatch | at most 0 |  | ps |  |  |  | not measured |
| Largest period drop across a coarse boundary after calibration | at most 3 |  | ps |  |  |  | not measured (stretch) |
| Mean TDC step | at most 60 | 35.753 | ps | ss_hot | 22.042 | 35.753 | met on the schematic |
| Largest TDC step error, no missing code | at most 0.9 | 1.2371 |  | tt | 0.9375 | 1.2371 | missed on the schematic |
| Wrong output periods over ratios 8 to 16, clocked by the DCO at its top code | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest phase error over the last 5 reference cycles, typical corner | at most 100 |  | ps |  |  |  | not measured |
| Largest phase error over the last 5 reference cycles | at most 100 |  | ps |  |  |  | not measured |
| Coarse-band crossings made while locking | at least 1 |  |  |  |  |  | not measured |
| Power at 800 MHz in lock, logic included | at most 22 |  | mW |  |  |  | not measured |
| Model against transistors on a phase-step response | at most 20 |  | % |  |  |  | not measured |
| Integrated jitter 10 kHz to 25 MHz at 800 MHz, random and quantization, estimate | at most 15 |  | ps |  |  |  | not measured |
| Relock from standby to within 200 ps of phase error | at most 2 |  | us |  |  |  | not measured |
| Settling within 0.5 % of the new frequency after an adjacent-ratio change, worst ratio | at most 1.5 |  | us |  |  |  | not measured |
| Closed-loop peaking, worst ratio | at most 1.5 |  | dB |  |  |  | not measured |
| Lowest closed-loop bandwidth over ratios 8 to 16 | at least 1.5 |  | MHz |  |  |  | not measured |
| Highest closed-loop bandwidth over ratios 8 to 16 | at most 5 |  | MHz |  |  |  | not measured |
| Lowest closed-loop bandwidth over ratios, typical corner | at least 2.4 |  | MHz |  |  |  | not measured |
| Highest closed-loop bandwidth over ratios, typical corner | at most 3.6 |  | MHz |  |  |  | not measured |
| Reference spur at 800 MHz | at most -35 |  | dBc |  |  |  | not measured (stretch) |
| Cold start with band search and calibration to lock | at most 30 |  | us |  |  |  | not measured (stretch) |
| Failed checks of the self-checking logic bench | at most 0 |  |  |  |  |  | not measured |
| Cases run by the self-checking logic bench | at least 8 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Violations after detailed routing | at most 0 |  |  |  |  |  | not measured |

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

The calibration bench and the closed loop take too long for CI and run one corner at a time from `benches/long.toml` (`SAMPLES=6` adds the mismatch samples of calibration):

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

The minutes below are wall-clock minutes of one run on one core. The dco, dco_glitch, tdc and divider figures come from the sign-off run of section 2, in which every bench ran side by side on 8 cores, so they are longer than on an idle machine. The whole sign-off run took 27 minutes.

| Bench | tt | ss_hot | ff_cold | In CI |
|---|---|---|---|---|
| dco | 17 | 14 | 22 | yes |
| dco_glitch | 15 | 15 | 17 | yes |
| tdc | 18 | 17 | 10 | yes |
| divider | 11 | 10 | 9 | yes |
| dco_cal (first coarse cell) | 51 | not run | not run | no |
| loop (first coarse cell, transistors, 25 reference cycles) | 73 | not run | not run | no |

dco_cal and loop are not in the sign-off configuration yet, because their run times (one run each at tt, outside CI) would take CI past its limit; their rows stand in `signoff/pending`. The loop takes over 30 minutes a corner on transistors. The one-cell benches (varactor, coarse_step, arbiter, fine_stage, clk_buffer) take under 2 minutes each; they judge no row of the specification, so `signoff run` does not run them, and they are run with `signoff sim`.
