# ---------------------------------------------------------------------------
# logic_power.tcl: vertile logic power in OpenSTA at 50 MHz
# ---------------------------------------------------------------------------
read_liberty $::env(LOGIC_LIB)
read_verilog $::env(LOGIC_NETLIST)
link_design $::env(LOGIC_TOP)

# reference clock
create_clock -name ref -period 20.0 [get_ports ref_clk]

# fb clocks
# The fb counter runs at 800 MHz / 16 = 50 MHz in lock. The replica fb
# counts only during calibration and is given the same rate as a bound.
create_clock -name fb         -period 20.0 [get_ports fb]
create_clock -name replica_fb -period 20.0 [get_ports replica_fb]
set_clock_groups -asynchronous -group ref -group fb -group replica_fb

# every flop clocked
# A flop outside every clock would drop out of the sequential power, so
# the run stops instead.
set clocked [llength [all_registers -clock [all_clocks]]]
set flops   [llength [all_registers]]
if {$clocked != $flops} {
    error "[expr {$flops - $clocked}] of $flops flops have no clock"
}

# activity
# Vectorless: every net toggles in one reference cycle of ten. Propagated
# densities grow without bound through the filter's adders, so they are not used.
set_power_activity -global -activity 0.1
report_power
