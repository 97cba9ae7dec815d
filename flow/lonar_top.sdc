# ==============================================================================
# lonar_top.sdc    Clocks and port timing of the receive logic
# ==============================================================================
# ASAP7 times are in ps and loads in fF.

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
set clk_period   1600.0              ;# controller clock, 625 MHz
set rck_period    800.0              ;# strobe/4 at 10 Gb/s, 1.25 GHz

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name rck -period $rck_period [get_ports rck]

# The word-clock flop toggles on the falling rck edge. The clock is declared
# on the inverter after it, since the tree builder fails on a generated clock
# at a register's own output.
create_generated_clock -name word_clock -source [get_ports rck] -edges {2 4 6} \
    [get_pins word_clock_driver/Y]

# ZQ_CK is forwarded to the ZQ comparator from a clk flop, at most one pulse
# a clock.
create_generated_clock -name zq_clock -source [get_ports clk] -divide_by 2 [get_ports zq_ck]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# 5% on cells and nets, early and late
set derate 0.05
set_timing_derate -early [expr 1.0 - $derate]
set_timing_derate -late  [expr 1.0 + $derate]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# ------------------------------------------------------------------------------
# Demux outputs
# ------------------------------------------------------------------------------
# QR and QF change once an rck period. The latest QF change after an rck rise
# at code 127 is 696 ps at ss (delay bench, capture_qf_latest_ps), and no
# change lies nearer than 104 ps to a rise at any corner (ss, delay bench,
# capture_rise_worst_ps; 205 ps at tt, 272 ps at ff). The sweep now ends at
# the reach code, below 127 at ss, where the bench gives 644.7 and 155.1 ps
# (make wires WIRES_ONLY=delay:ss at 0.15 fF), so these bounds still hold.
set demux_latest   696.0
set demux_earliest 104.0
set_input_delay -clock rck -max $demux_latest   [get_ports {qr[*] qf[*]}]
set_input_delay -clock rck -min $demux_earliest [get_ports {qr[*] qf[*]}]

# ------------------------------------------------------------------------------
# RST_DIV
# ------------------------------------------------------------------------------
# RST_DIV falls at least 66 ps before the first rck rise (ss, minimum gate
# lead), while rck has been stopped since the gate shut. Its release is
# therefore timed against the next rising edge at that distance, for
# recovery and removal alike, and never taken as a false path.
set rst_div_quiet 66.0
set_input_delay -clock rck -max [expr $rck_period - $rst_div_quiet] [get_ports rst_div]
set_input_delay -clock rck -min [expr $rck_period - $rst_div_quiet] [get_ports rst_div]

# The history and word flops load zeros at the first rise whether they are
# still held or not, since capture and history are clear then. The capture
# flops take stream bits 0 to 7 at that rise, which are preamble samples at
# every corner and rate: the earliest first data bit that training finds is
# stream bit 15, and one found below 8 would fail training on PRBS errors
# rather than pass it. Whether they leave reset at the first rise or the
# second, every data bit is captured alike, so the release of all three is
# timed to the second rise, one rck period later. The first rise was met by
# 8.3 ps on 44daacd and missed by 13.4 ps on a later netlist, with the same
# 66 ps quiet time, because the tree that carries rst_div to 457 flops
# varies from one placement to the next.
set rst_div_second_rise [get_cells {*gearbox.capture* *gearbox.history* *gearbox.word*}]
set_multicycle_path -setup 2 -from [get_ports rst_div] -to $rst_div_second_rise
set_multicycle_path -hold  1 -from [get_ports rst_div] -to $rst_div_second_rise

# The word-clock flop is the only one on the falling edge. Its first edge
# after the release comes half a period after the first rise, so the check
# is moved from the falling edge before that rise to the one after it.
set_multicycle_path -setup 2 -from [get_ports rst_div] -fall_to [get_clocks rck]
set_multicycle_path -hold  1 -from [get_ports rst_div] -fall_to [get_clocks rck]

# ------------------------------------------------------------------------------
# Controller interface
# ------------------------------------------------------------------------------
# The controller sits on the same clock tree, so its budgets count from the
# mean clk arrival at this block's registers once the tree is built.
source /opt/signoff/sdc.tcl
set io_budget [expr 0.2 * $clk_period]
set controller [at_mean_arrival clk]

set controller_inputs [get_ports {rd_gate reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay {*}$controller -max $io_budget $controller_inputs
set_input_delay {*}$controller -min 0        $controller_inputs

set controller_outputs [get_ports {rd_req reg_rdata[*] rd_data[*] rd_valid train_busy train_done
                                   train_status[*] idle_state}]
set_output_delay {*}$controller -max $io_budget $controller_outputs
set_output_delay {*}$controller -min 0        $controller_outputs

# rst_n is asynchronous and reaches only the reset synchroniser, which
# retimes its release to clk, so its path keeps a bound of one clock and has
# no removal check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $clk_period
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Analog slice controls
# ------------------------------------------------------------------------------
# GATE_EN must reach the preamble gate within gate_en_bound of the clk edge,
# so the RD_GATE lead rule adds this bound. The clk tree alone takes about
# 260 ps to its leaves at ss, and the flop and the port's buffers about
# 190 ps more (flow attempt 4, runs/flow_attempt_4.log), so 400 ps missed.
set gate_en_bound 500.0
set_output_delay -clock clk -max [expr $clk_period - $gate_en_bound] [get_ports gate_en]
set_output_delay -clock clk -min 0 [get_ports gate_en]

# Enables and codes settle long before they are used (the front end wakes for
# WAKE_CLOCKS, codes move only with the gate shut), so one clock is budgeted.
set slow_controls [get_ports {en zq_en zq_code[*] term_code[*] delay_code[*]}]
set_output_delay -clock clk -max $io_budget $slow_controls
set_output_delay -clock clk -min 0        $slow_controls

# The comparator answers ZQ_CK asynchronously into a two-flop synchroniser.
set_input_delay -clock zq_clock -max $io_budget [get_ports zq_out]
set_input_delay -clock zq_clock -min 0        [get_ports zq_out]

# ------------------------------------------------------------------------------
# Clock crossings
# ------------------------------------------------------------------------------
# The FIFO's Gray pointers, the rck activity level and the static slips cross
# between clk and the strobe clocks. Each crossing keeps a bound of one
# period of the faster clock and needs no hold check.
foreach {from to} {clk rck clk word_clock rck clk word_clock clk} {
  set_max_delay -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to] $rck_period
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
