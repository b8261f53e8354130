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

# The Gray count crosses from fb_clk into clk through two flip-flops. Its bits
# must arrive within one fb_clk period of each other, whatever the clocks'
# phase, so the bus takes a datapath-only bound and no hold check. The bound
# names the first stage, because synthesis merges the top Gray bit with the
# top binary bit.
set gray_first_stage [get_cells -hierarchical {gray_meta*}]
set_max_delay $fb_clk_period -ignore_clock_latency -from [get_clocks fb_clk] -to $gray_first_stage
set_false_path -hold -from [get_clocks fb_clk] -to $gray_first_stage

# rst_n is asserted at any time and released through synchronisers in each
# domain.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports rst_n]
set_false_path -from [get_ports rst_n]
