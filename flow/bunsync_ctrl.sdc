# times in ps, capacitance in fF
current_design bunsync_ctrl

# clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name cfg_clk -period 10000 [get_ports cfg_clk]

# fb_clk runs at up to a tenth of the ring's reach (17.53 GHz at ff) during the band search
# and after a runaway, so it is timed there, with the period rounded down
create_clock -name fb_clk -period 570 [get_ports fb_clk]

# jitter of the reference and of the divider output
set_clock_uncertainty -setup 20 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# A BUFx2 of the kit stands in for the APB master, the lock window's output and the clock
# sources. Each analog output is loaded with the gates of its switches in the analog blocks
# (about 0.1 fF a fin) and its wire: the band bits drive six band capacitors each, with
# 37, 73 and 145 fins of switch gate in each, and preset drives the preset switch's
# 128-fin gate driver.
set driver BUFx2_ASAP7_75t_R
set_driving_cell -lib_cell $driver -pin Y [all_inputs]

set_load 5 [get_ports {prdata[*] pready pslverr locked}]
set_load 2 [get_ports {pd cp_en div_sel[*]}]
set_load 15 [get_ports preset]
set_load 25 [get_ports {band[0]}]
set_load 50 [get_ports {band[1]}]
set_load 100 [get_ports {band[2]}]

# APB on cfg_clk
# The master and the interconnect take 40 % of the period on either side of the block.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock cfg_clk -max 4000 $apb_inputs
set_input_delay -clock cfg_clk -min 50 $apb_inputs
set_output_delay -clock cfg_clk -max 4000 $apb_outputs
set_output_delay -clock cfg_clk -min 0 $apb_outputs

# lock window, which changes after each rising reference edge and is synchronised by two flops
set_input_delay -clock ref_clk -max 300 [get_ports inwin]
set_input_delay -clock ref_clk -min 20 [get_ports inwin]

# outputs to the analog blocks and the lock flag
# Each change must reach the analog blocks within half a reference period of the ref_clk
# edge that made it, well ahead of the detector's next reference edge.
set analog_outputs [get_ports {pd preset cp_en band[*] div_sel[*] locked}]
set_output_delay -clock ref_clk -max 2000 $analog_outputs
set_output_delay -clock ref_clk -min 0 $analog_outputs

# reset
# rst_n is asserted without a clock and released through a reset synchroniser in each domain,
# so it has no hold check. Its delay is bounded by the fastest period, so that the assertion
# reaches every synchroniser within one fb_clk cycle.
set_max_delay -ignore_clock_latency 570 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# crossings
# The three clocks come from unrelated sources, so a hold check between two of them means
# nothing. Every crossing lands on a two-flop synchroniser, on a word held by a request and
# acknowledge handshake, or on refmon's one-flop samples, and its delay is bounded by the
# capturing clock's period. That keeps the designed latency of every synchroniser, keeps the
# bits of each Gray code (window mark, echo, reference ticks) within one capturing period of
# one another, far less than the time between two steps of the code, and lets a held word
# (ctrl, status, window count) settle before its request or echo is seen two capturing
# cycles later. refmon's samples are read one fb_clk period after capture, so a sample that
# arrives within the bound leaves the rest of that period to resolve. The refmon trip's
# clear (armed) is released only while the trip and its input are low. The gates that act
# without a clock (power-down and the refmon trip on pd, preset, cp_en and locked) are held
# to the same bounds, less the outputs' budget.
set periods {ref_clk 4000 cfg_clk 10000 fb_clk 570}
foreach from {ref_clk cfg_clk fb_clk} {
  foreach to {ref_clk cfg_clk fb_clk} {
    if {$from eq $to} continue
    set_max_delay -ignore_clock_latency [dict get $periods $to] -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  }
}
