# Ranzo controller: two phase clocks from clockgen

set period 1000.0
set phase_high 490.0
set margin 5.0

create_clock -name phi1 -period $period -waveform [list 0 $phase_high] [get_ports ph1]
create_clock -name phi2 -period $period \
    -waveform [list [expr {$period / 2}] [expr {$period / 2 + $phase_high}]] [get_ports ph2]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {d rst_n test wsel[*]}]
set_load 0.02 [all_outputs]

# comparator decision, frozen within 50 ns of the strobe
set_input_delay -clock phi2 -max 50 [get_ports d]
set_input_delay -clock phi2 -min 0 [get_ports d] -add_delay

# Asynchronous to both phases. Each passes two flip-flops inside, so no path from these
# ports has a clock edge to be timed against.
set_false_path -from [get_ports {rst_n test wsel[*]}]

# read by the host at the rise of phi1, with 50 ns left for its wiring and setup
set_output_delay -clock phi1 -max 50 [get_ports {bs bs_valid done ovr count[*]}]
set_output_delay -clock phi1 -min 0 [get_ports {bs bs_valid done ovr count[*]}] -add_delay

# Controls
# A control launched at one phase's rise must settle 5 ns before the phase that uses it
# rises, and must not move until 5 ns after that phase fell. The hold side is written
# against the rising edge, so a control launched on the wrong phase fails it by hundreds of ns.
proc constrain_control {ports clock phase_high margin} {
    set_output_delay -clock $clock -max $margin [get_ports $ports]
    set_output_delay -clock $clock -min [expr {-($phase_high + $margin)}] [get_ports $ports] -add_delay
}

proc launching_clocks {port} {
    set sources [lmap cell [get_fanin -to [get_ports $port] -startpoints_only -only_cells -flat] \
        {get_full_name $cell}]
    set clocks {}
    foreach clock {phi1 phi2} {
        foreach register [all_registers -clock $clock -cells] {
            if {[lsearch -exact $sources [get_full_name $register]] >= 0} {
                lappend clocks $clock
                break
            }
        }
    }
    return $clocks
}

constrain_control {s0 s90 s180 s270 ch ss sr ich pol byp} phi1 $phase_high $margin
constrain_control stben phi2 $phase_high $margin

# IRST may be a phi1 control set by phi2 or a phi2 control set by phi1, so it is checked
# against the phase opposite to the one whose register drives it.
switch -- [launching_clocks irst] {
    phi2    { constrain_control irst phi1 $phase_high $margin }
    phi1    { constrain_control irst phi2 $phase_high $margin }
    default { error "irst must come from registers of exactly one phase" }
}
