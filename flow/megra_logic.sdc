# Decode and switch-control logic, timed over one conversion from the rise of PHI1
current_design megra_logic

# 40 MS/s
set clk_period 25.0

# PHI1 high for 11.9 ns, PHI1D 0.15 ns behind it
set phi1_high 11.9
set phi1d_fall [expr {$phi1_high + 0.15}]

# comparators decide within 0.5 ns of PHI1D
set latch [expr {$phi1d_fall + 0.5}]

# The release comes after the last comparator's Q by DONE (at least 39 ps after Q,
# comparator bench at typical) and the release cell's two NANDs (REL at least 52 ps
# after NK, overrange trip runs at both slow corners). The gate that makes NK is not
# counted.
set release_lead 0.09
set release_edge [expr {$latch + $release_lead}]

# logic and bridges 0.8 ns from the latch to the selects at the slow corner, then
# the drivers 0.15 ns, so the DAC closes 1.0 ns into PHI2
set logic_budget 0.8

# D[2:0] valid 2 ns after PHI1 falls
set code_valid [expr {$phi1_high + 2.0}]

# clocks: PHI1 for the fast-start count and the select clear, REL for the code
# register. ARM (din[5]) drives nothing in the logic.
create_clock -name phi1 -period $clk_period -waveform [list 0 $phi1_high] [get_ports {din[7]}]
create_clock -name rel -period $clk_period -waveform [list $release_edge [expr {$release_edge + 10.0}]] [get_ports {din[4]}]

# The comparator bits come from the same decision as REL, so they are timed into
# the edge that they precede. They next change at the following PHI1D at the earliest.
set code_bits [get_ports {din[0] din[1] din[2] din[3]}]
set_input_delay -clock rel -max [expr {$clk_period - $release_lead}] $code_bits
set_input_delay -clock rel -min [expr {$clk_period + $phi1d_fall - $release_edge}] $code_bits

# EN is asynchronous to every clock and only resets the registers
set_false_path -from [get_ports {din[6]}]

# selects within the budget, D by its valid time, FAST within the period
set selects [get_ports {dout[0] dout[1] dout[2] dout[3] dout[4] dout[5]}]
set code_out [get_ports {dout[6] dout[7] dout[8]}]
set_output_delay -clock rel -max [expr {$clk_period - ($latch + $logic_budget - $release_edge)}] $selects
set_output_delay -clock phi1 -max [expr {$clk_period - $code_valid}] $code_out
set_output_delay -clock phi1 -max 0 [get_ports {dout[9]}]

# 100 ps edges, as the benches give the clocks
set_input_transition 0.1 [all_inputs]

# Each select drives the gates of one PHI2 NAND in the MDAC, 4 um a device and
# 16 um for the zero selects, at about 1.3 fF per um of gate
set_load 0.011 $selects
set_load 0.042 [get_ports {dout[1] dout[4]}]
set_load 0.01 $code_out
set_load 0.01 [get_ports {dout[9]}]

# 5 % on every cell and wire delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
