# ------------------------------------------------------------------------------
# constraint.sdc  Loop logic clocks, port budgets and crossings
# ------------------------------------------------------------------------------
# Times in ps, capacitance in fF

current_design neetick_ctrl

# ---------------------------------------------------------------- clocks
set ref_period 2500

# The DCO's fastest code over corners (5.894 GHz at ff_0p735v_m40c) divided by
# 6 gives 1017.99 ps. The period is rounded down so that the bound stays on
# the safe side of the measured frequency.
set fb_period 1017

create_clock -name ref -period $ref_period [get_ports ref]
create_clock -name fb  -period $fb_period  [get_ports fb]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- port loads
set analog_outputs [get_ports {fine[*] band[*] run pfd_en div_rst_n div_sel[*] lock lol}]
set host_inputs    [get_ports {rst_n addr[*] wdata[*] we}]
set host_outputs   [get_ports {rdata[*]}]

set_input_transition 30 [all_inputs]
set_load 3 [all_outputs]

# ---------------------------------------------------------------- host port
set_input_delay  -clock ref -max 800  $host_inputs
set_input_delay  -clock ref -min 0    $host_inputs
set_output_delay -clock ref -max 800  $host_outputs
set_output_delay -clock ref -min 0    $host_outputs

# rst_n is released through reset_sync, so the port only has to reach the
# synchroniser within one reference period.
set_max_delay $ref_period -ignore_clock_latency -from [get_ports rst_n]
# Removal at the synchroniser is settled by its second stage
set_false_path -hold -from [get_ports rst_n]

# ---------------------------------------------------------------- analog outputs
# The line drivers and the code wires take up to 1 ns after the edge
set_output_delay -clock ref -max 1000 $analog_outputs
set_output_delay -clock ref -min 0    $analog_outputs

# ---------------------------------------------------------------- BBPD decision
# early is launched by the rising edge of ref and captured on its falling
# edge. The bbpd bench resolves 0.1 ps within 122 ps at every corner, and
# 800 ps leaves the latch room for smaller errors.
set_input_delay -clock ref -max 800 [get_ports early]
set_input_delay -clock ref -min 20  [get_ports early]

# ---------------------------------------------------------------- clock crossings
# The Gray count changes one bit per fb edge, so each bit only has to reach
# its first synchroniser stage within one fb period.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
# Hold across the crossing has no common edge to check against
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# The reset is released on ref while the divider holds fb still, so the fb
# flops see it well inside one fb period.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
# Removal across the crossing has no common edge to check against
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
