# Praxel logic constraints

current_design praxel_logic

# clock
# The logic's clk pin is clkg, which also clocks the quantizer (through clkq)
# and the DAC's retiming latches, so every port budget below counts from the
# clock at this pin and takes no -reference_pin on the logic's own tree.
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# thermometer code from the SR latches
# clkq rises 1.01 ns after clkg at slow and 0.48 ns after it at fast
# (clocking bench), and the decision_time row holds the comparators and their
# SR latches to 2 ns after clkq (1.25 ns at slow in the quantizer bench).
# The code is taken on the falling edge.
set thermometer [get_ports {thermometer[*]}]
set_input_delay -clock clk -max [expr {1.01 + 2.0}] $thermometer
set_input_delay -clock clk -min 0.48 $thermometer
# the latches' hold pair pulls up about as hard as an inv_1
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $thermometer

# power-down request
# pd is asynchronous and clears every register. Its release needs no hold
# relation to the clock, because the two-stage synchronizer holds bias_en and
# with it every other register for two edges. The bound replaces the recovery
# check and keeps the release reaching every register within a period, before
# bias_en can rise. The input delay only names the clock that the bound and
# the hold exception refer to.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports pd]
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# DAC selects
# sel leaves falling-edge flip-flops and passes the retiming latches, open
# while clkg is low, so DAC1 and DAC2a switch when sel arrives. We allow them
# 2 ns after the falling edge, which lifts the NTF's out-of-band peak from 1.50
# to 1.67 (loop.ntf_peak). The buf_1 in clocking and the open latch take
# 0.40 ns of it at slow (select_delay bench of crossings/outside_ci.toml).
# Against the next falling edge, a period later, that
# is an output delay of the period less the logic's share. The latch closes on
# the rising edge, long after.
set selects [get_ports {sel[*]}]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - (2.0 - 0.40)}] $selects
set_output_delay -clock clk -clock_fall -min 0.0 $selects

# analog controls
# run gates clkq with an AND in clocking, so it must settle while clkg is low.
# It leaves a falling-edge flip-flop, and we give the AND and its wire a
# quarter period before the rising edge. bias_en and reset_n only start the
# analog blocks and take the same plain budget.
set controls [get_ports {bias_en reset_n run}]
set_output_delay -clock clk -max [expr {$clk_period / 4}] $controls
set_output_delay -clock clk -min 0.0 $controls

# output pins
# code and data_valid are taken outside on the rising edge. A quarter period
# is left for the pin and the receiver's setup, and its hold is taken as zero.
set pins [get_ports {code[*] data_valid}]
set_output_delay -clock clk -max [expr {$clk_period / 4}] $pins
set_output_delay -clock clk -min 0.0 $pins

# loads
# the clocking cells' inputs (typical Liberty) with 5 fF of wire, and the
# whole-circuit benches' 20 fF on every pin
set_load 0.008 $selects
set_load 0.008 [get_ports run]
set_load 0.014 [get_ports bias_en]
set_load 0.023 [get_ports reset_n]
set_load 0.020 $pins
