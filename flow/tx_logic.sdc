# tx_logic timing constraints
current_design tx_logic

# Clocks
# The word clock is a register output of the gearbox, in phase with ck250 and
# half its rate. It is the analog controls' reference, so it is declared as a
# virtual clock of 8 ns rather than on its pin, where the tree builder would
# take it for a clock to balance.
create_clock -name ck250 -period 4.0 [get_ports ck250]
create_clock -name word_clock -period 8.0


# Derates of 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set stream_outputs [get_ports {msb[*] lsb[*]}]
set control_outputs [get_ports {driver_en trim_m[*] trim_l[*] comp_en comp_sel comp_neg comp_swap comp_short comp_trim[*] comp_clk}]
set status_outputs [get_ports {word_clock trained cal_timeout trim_timeout range_error swap_error state[*]}]
set word_inputs [get_ports {data[*] prbs_en}]
set asynchronous_inputs [get_ports {rst_n link_en comp_out}]

# Drive and load
# The streams drive one latch-mux pass gate each, the controls a gate of the
# output stage or comparator through a longer wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.010 $stream_outputs
set_load 0.020 $control_outputs
set_load 0.010 $status_outputs

# Port budgets
# The latch muxes and the payload's registers take ck250 from the same tree as
# these registers, balanced to their mean arrival, so every port is timed from
# that mean (signoff's helper, ideal clock before the tree is built).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ck250]

# Streams to the latch muxes
# Each stream must change 0.2 to 1.7 ns after ck250 rises. The serializer bench
# with the logic's delay forced (make latch-window) put every bit in place with
# the change at 0.1 ns at ff_cold and at 1.8 ns at ss_hot and ss_cold, and at
# 2.0 ns found half of the latch muxes' outputs changing outside their
# windows, because latch A's falling edge then takes the next bit. The window
# keeps 100 ps inside the runs that passed.
set_output_delay {*}$outside -max [expr {4.0 - 1.7}] $stream_outputs
set_output_delay {*}$outside -min -0.2 $stream_outputs

# Analog controls and status
# The controls change once a word clock, and the analog blocks wait whole word
# clocks before they use them, so each need only settle by the next word-clock
# edge. The word clock's own output, which tells the payload when a word is
# taken, is timed with them.
set_output_delay -clock word_clock -max 0.0 $control_outputs
set_output_delay -clock word_clock -min 0.0 $control_outputs
set_output_delay -clock word_clock -max 0.0 $status_outputs
set_output_delay -clock word_clock -min 0.0 $status_outputs

# Word inputs
# Payload registers on ck250 launch them, from 0.1 ns at the earliest to 1 ns
# at the latest.
set_input_delay {*}$outside -max 1.0 $word_inputs
set_input_delay {*}$outside -min 0.1 $word_inputs

# Asynchronous inputs
# rst_n, link_en and the comparator decision enter two-register
# synchronisers, so they have no hold check and only a bound of one period to
# the first stage. The released reset reaches every other register from its
# synchroniser in one ck250 cycle.
set_max_delay 4.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Registers of a group, by name
# Every pattern must find at least one register, so that a renamed register
# stops the flow here instead of leaving its paths on the wrong budget.
proc registers_named {patterns} {
    set found {}
    foreach pattern $patterns {
        set matched {}
        foreach register [all_registers -cells] {
            if {[string match $pattern [get_full_name $register]]} {
                lappend matched $register
            }
        }
        if {[llength $matched] == 0} {
            error "tx_logic.sdc: no register matches $pattern"
        }
        set found [concat $found $matched]
    }
    return $found
}

proc registers_loaded_from {from} {
    set registers [all_registers -cells]
    set loaded {}
    foreach cell [get_fanout -from $from -endpoints_only -only_cells] {
        if {[lsearch -exact $registers $cell] >= 0} {
            lappend loaded $cell
        }
    }
    if {[llength $loaded] == 0} {
        error "tx_logic.sdc: no register is loaded from [get_full_name $from]"
    }
    return $loaded
}

# Control registers
# The sequencer, the calibration, the level trim, the held codes with their
# check, and the copies of link and of that check load only when step is
# high, on every second ck250 edge. A path between two of them is launched on
# one step and captured on the next, two ck250 cycles later. The step
# register, the level trim's candidates, the synchronisers, the data path and
# its selects, and the output registers load on every edge and keep one cycle.
set candidate_registers [registers_named {level_trim.candidate_*}]
set step_registers {}
foreach register [registers_named {sequencer.* comp_cal.* level_trim.* regs.* link_step* held_ready* held_lost*}] {
    if {[lsearch -exact $candidate_registers $register] < 0} {
        lappend step_registers $register
    }
}
set_multicycle_path -setup 2 -from $step_registers -to $step_registers
set_multicycle_path -hold 1 -from $step_registers -to $step_registers

# Comparator decision
# comp_out passes two synchroniser stages, and a small input resolves late, so
# the second stage can change on any ck250 edge, one cycle before a step. The
# paths from it into the registers that hold the decision therefore keep one
# cycle, as they start outside every multicycle group. A holder loads only on
# a step and keeps its value until the next, so its paths onward into the
# step registers keep the two cycles of the group above.
set decision_first [registers_loaded_from [get_ports comp_out]]
if {[llength $decision_first] != 1} {
    error "tx_logic.sdc: comp_out reaches [llength $decision_first] registers, not one synchroniser stage"
}
set decision_second [registers_loaded_from [get_pins -of_objects $decision_first -filter "direction == output"]]
if {[llength $decision_second] != 1} {
    error "tx_logic.sdc: the first decision stage reaches [llength $decision_second] registers, not one second stage"
}
foreach holder [registers_loaded_from [get_pins -of_objects $decision_second -filter "direction == output"]] {
    if {[lsearch -exact $step_registers $holder] < 0} {
        error "tx_logic.sdc: [get_full_name $holder] takes the decision but does not load on a step"
    }
    if {![string match {*.decision_held*} [get_full_name $holder]]} {
        error "tx_logic.sdc: [get_full_name $holder] takes the decision from the synchroniser but is no decision holder"
    }
}

# Level-trim candidates
# tx_level_trim registers the next trial for both decisions on every ck250
# edge. Their inputs, the search state and the codes, change only on the step
# that takes a decision or starts a search, and the next such step reads the
# candidates at least eight ck250 cycles later, so a path from the search
# state into the candidates has four cycles. The choice by the held decision
# is a step path of two.
set search_registers {}
foreach register $step_registers {
    if {[string match {level_trim.*} [get_full_name $register]]} {
        lappend search_registers $register
    }
}
set_multicycle_path -setup 4 -from $search_registers -to $candidate_registers
set_multicycle_path -hold 3 -from $search_registers -to $candidate_registers
