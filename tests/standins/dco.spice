* --------------------------------------------------------------------------
* dco.spice: behavioural DCO and divider stand-in, bench only
* --------------------------------------------------------------------------

* The period input is in ns. The bench computes it from the code pins with
* the band law fitted to the transistor DCO at its corner. fb rises once
* every ratio DCO cycles, on the cycle count alone, so no DCO edge is drawn
* and the time step is free between fb edges.
.subckt dco_standin en period fb VDD VSS ratio=16

.func on(x, supply) {0.5 + 0.5 * tanh(40 * (x - 0.5 * supply))}

* ------------------------------------------------------------- phase in cycles
* Only a current charges the phase node, so its value is exact between
* code changes and no tolerance scales with the growing phase.
bphase VSS phase I = on(v(en), v(VDD)) / (v(period) * 1e-9)
cphase phase VSS 1
rphase phase VSS 1e15

* ------------------------------------------------------------- fb
* High from a quarter cycle before each multiple of ratio cycles, for half
* of them; the edge lasts about 35 ps at 800 MHz.
bfb wave VSS V = v(VDD) * (0.5 + 0.5 * tanh(200 * sin(6.283185307 * (v(phase) + 0.25) / ratio)))
rfb wave fb 100
cfb fb VSS 10f

.ends dco_standin
