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
set status_outputs [get_ports {word_clock trained cal_timeout trim_timeout range_error state[*]}]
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

# Control registers
# The sequencer, the calibration and the level trim load only when step is
# high, on every second ck250 edge, and so do the held codes, whose store and
# clear are gated by step, and the sequencer's copies of link and of the held
# codes' check. Paths between these registers therefore have two cycles. The
# level trim's candidates, the parity check, the synchronisers, the data path
# and the output registers load on every edge and keep one.
set step_registers {}
set candidate_registers {}
foreach register [all_registers -cells] {
    set name [get_full_name $register]
    if {[string match {level_trim.candidate_*} $name]} {
        lappend candidate_registers $register
    } elseif {[string match {level_trim.*} $name] || [string match {sequencer.*} $name]
              || [string match {comp_cal.*} $name]
              || [string match {link_step*} $name] || [string match {held_ready*} $name]
              || ([string match {regs.*} $name] && ![string match {regs.parity_ok*} $name])} {
        lappend step_registers $register
    }
}
set_multicycle_path -setup 2 -from $step_registers -to $step_registers
set_multicycle_path -hold 1 -from $step_registers -to $step_registers

# Level-trim candidates
# tx_level_trim registers the next trial for both decisions on every ck250
# edge. Their inputs, the search state and the codes, change only when a
# decision is taken or a search starts, and the next decision reads the
# candidates at least eight ck250 cycles later, so these paths have four
# cycles. The choice by the decision keeps one.
set search_registers {}
foreach register $step_registers {
    if {[string match {level_trim.*} [get_full_name $register]]} {
        lappend search_registers $register
    }
}
set_multicycle_path -setup 4 -from $search_registers -to $candidate_registers
set_multicycle_path -hold 3 -from $search_registers -to $candidate_registers
