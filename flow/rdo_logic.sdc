# Timing constraints of the channel logic (2 MHz, both clock edges)

set clk_period 500.0

# Clock
# The state registers take the falling edge and start's flop the rising one, so every
# half-cycle path is timed against 250 ns.
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pins
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

# Every pin comes through 1 kOhm with 2 ns full-swing ramps. Liberty measures slew from 20 to
# 80%, which is 1.2 ns of such a ramp, and 1 kOhm into an input buffer adds only picoseconds.
set_input_transition 1.2 [all_inputs]
set_load 0.05 $outputs

# Inputs are launched by the rising edge. The host changes its pins 5 to 100 ns after it (the
# benches use 10 ns), and the comparators' outputs settle within 100 ns of the rising edge that
# fires them. The sequencer samples start on a rising edge and the rest on a falling edge.
set_input_delay -clock clk -max 100.0 $inputs
set_input_delay -clock clk -min 5.0 $inputs

# pd and rst_n act at once on the registers' asynchronous pins, and pd also reaches tx_en
# through two gates, so their assertion works at any time and with the clock stopped. They are
# still timed in the same window as the other inputs. That times their release against the
# falling edge (recovery and removal at the synchronisers and at the flops they clear) and the
# pd to tx_en path against the rising edge. Neither is declared false, because the host keeps
# to the window anyway. A release outside it would cost at most a clock of wake-up.

# Outputs are taken at the rising edge, where the phase generator gates phi2 with the enables and
# the host reads the result. Both need 20 ns of set-up in front of the edge.
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
# ready is among them, since the host reads it at the rising edge before it raises start
