# ============================================================================
# sequencer.sdc          sequencer constraints for the asap7 flow (ps, fF)
# ============================================================================

set clk_period 4000

# fb_clk is the divider output. In lock it runs at the reference rate, but
# during the band search a band can run up to 1.9 times its target, so
# fb_clk reaches about 475 MHz. It is timed at 476 MHz (2100 ps).
set fb_clk_period 2100

set port_share 0.2
set output_load 5

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk    -period $clk_period    [get_ports clk]
create_clock -name fb_clk -period $fb_clk_period [get_ports fb_clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

set bus_inputs [get_ports {addr* wdata* we}]
set_input_delay  -max [expr {$clk_period * $port_share}] -clock clk $bus_inputs
set_input_delay  -min 0 -clock clk $bus_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $bus_inputs

set outputs [all_outputs]
set_output_delay -max [expr {$clk_period * $port_share}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
set_load $output_load $outputs

# ----------------------------------------------------------------------------
# Crossings and reset
# ----------------------------------------------------------------------------
# Every path between clk and fb_clk ends in a synchroniser or leaves the block
# as a status line, so each direction takes a datapath-only bound of one
# fb_clk period and no hold check. fb_clk into clk carries the Gray count
# (gray_meta), ref_missing (missing_chain), and freeze, ref_lost and locked,
# which leave the fb_clk domain without a clk edge because ref_clk is the
# clock that has stopped. clk into fb_clk carries the two-bit reference code
# (ref_meta), holdover_arm (arm_meta), holdover_freeze (ack_meta) and the
# synchronised reset into fb_clk's own reset synchroniser (fb_reset_chain).
set_max_delay $fb_clk_period -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks clk]
set_max_delay $fb_clk_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb_clk]

# vctl_mon's comparators can resolve late, and lock_det's phase_ok moves on a
# delayed copy of ref_clk, so all three are taken as asynchronous and pass
# through two flip-flops. The wire to the first stage is bounded by one clk
# period.
set vctl_inputs [get_ports {vctl_hi vctl_lo phase_ok}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $vctl_inputs
set_max_delay $clk_period -ignore_clock_latency -from $vctl_inputs
set_false_path -hold -from $vctl_inputs

# rst_n is asserted at any time and released through synchronisers in each
# domain.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports rst_n]
set_false_path -from [get_ports rst_n]
