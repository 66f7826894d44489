# Alkrest control logic constraints

# Clock
# The hand-placed clock cells are the tree, so the clock is propagated from
# the start. The comparator's CLK pin shares the port's net, so its delays
# count from the port's edges.
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# A CPU buffer drives each CPU input, and each output drives one column
# driver's input and its wire.
set cpu_inputs [get_ports {act[*] we waddr[*] wdata}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $cpu_inputs
set_input_transition 0.2 [get_ports {clk cmp pg}]
set_load 0.005 [all_outputs]

# CPU inputs
# The CPU drives ACT and the write port from its own registers on CLK, which
# may change right after the sampling edge, hence the zero minimum. The
# maximum of 5 ns, a quarter period, covers a register's clock-to-output at
# the slow corner, its route across the chip and the clock skew between the
# CPU and the column.
set_input_delay -clock clk -min 0.0 $cpu_inputs
set_input_delay -clock clk -max 5.0 $cpu_inputs

# Power-good
# PG is asynchronous. It reaches only the synchroniser's and the flags'
# resets, and the power control holds it low for at least two periods after
# any power-down pulse, so no edge of it is timed against CLK. Its delay only
# tells the timer that the port is constrained.
set_input_delay -clock clk 0.0 [get_ports pg]
set_false_path -from [get_ports pg]

# Comparator output
# The comparator decides after the falling edge. Its slowest delay is 1.59 ns
# (comparator_delay at ss_cold, 10 mV overdrive, in signoff/comparator.toml),
# taken as 1.60 ns. A larger overdrive decides faster, so the fastest is taken
# at ff_hot with 400 mV, about the largest step that the first decision sees:
# 0.656 ns on the faster output edge, taken as 0.65 ns.
set_input_delay -clock clk -clock_fall -max 1.60 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.65 [get_ports cmp]

# Plate and precharge outputs
# The comparator evaluates at the falling edge, and the plates need 7 ns to
# settle at ss_cold, so the plate drivers' inputs must be stable 7 ns before
# that edge. They must also hold until the comparator has decided, its
# slowest delay after the edge.
set plates [get_ports {sar[*] act_on[*] half_low}]
set_output_delay -clock clk -clock_fall -max 7.0 $plates
set_output_delay -clock clk -clock_fall -min -1.60 $plates

# PRE joins the lines to VREF after a rising edge and releases them at the
# falling edge. The lines take 4.06 ns to settle from the start of the pulse
# at ss_cold (precharge_settle), so PRE must rise 4.1 ns before the falling
# edge. Its fall must turn the switches off before the plates move at the
# next rising edge. The 1 ns allowed for the driver's two inverter stages is
# an estimate from their sizes, not a run.
set_output_delay -clock clk -clock_fall -max 4.1 -rise [get_ports pre]
set_output_delay -clock clk -clock_fall -min -1.60 -rise [get_ports pre] -add_delay
set_output_delay -clock clk -max 1.0 -fall [get_ports pre] -add_delay
set_output_delay -clock clk -min 0.0 -fall [get_ports pre] -add_delay

# The comparator inverts CMP_EN once before its clock NOR, so the enable must
# be stable before the falling edge. The 1 ns allowed for that inverter is an
# estimate from its size. It may change right after the rising edge, because
# CLK reaches that NOR directly.
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports cmp_en]
set_output_delay -clock clk -min 0.0 [get_ports cmp_en] -add_delay

# Write outputs
# A word line opens in a low half and closes at the rising edge. Giving it 5 ns
# before that edge leaves its driver and the cell's 0.12 ns write (cell_write,
# ss_cold) far inside the pulse. The bit data must reach the bit lines before
# the word line opens, with 1 ns for the write driver, an estimate. It changes
# only after the rising edge. Whether the word line closes before the new bit
# reaches the bit lines depends on the two drivers, which no output delay can
# express, so the flow leaves that race untimed.
set_output_delay -clock clk -max 5.0 [get_ports {wl[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {wl[*]}]
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports bit_data]
set_output_delay -clock clk -min 0.0 [get_ports bit_data] -add_delay

# Code outputs
# The CPU samples CODE and VALID with its registers on CLK. The same 5 ns as
# the inputs covers the route and its setup; zero minimum delay matches the
# inputs' assumption of no skew between the two.
set_output_delay -clock clk -max 5.0 [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] valid}]

# Checks that the design rules out
# A decision latch is transparent only in the low half of its own trial cycle,
# where the trial term holds its sar bit at 1, so cmp cannot move sar then.
set_false_path -hold -through [get_pins -of_objects [get_nets {decision[*]}] -filter "direction == output"] -to [get_ports {sar[*]}]

# The capture latches are transparent only in the low half of cycle 0, where
# half_low holds every act_on low.
set_false_path -hold -through [get_pins -of_objects [get_nets {act_held[*]}] -filter "direction == output"] -to [get_ports {act_on[*]}]

# released_late falls only through its reset, never at a clock edge, so it
# cannot raise PRE at the falling edge.
set_false_path -hold -rise_to [get_ports pre] -through [get_pins -of_objects [get_nets released_late] -filter "direction == output"]

# The reset pulse of write_active comes only in a high half with hold low,
# when the write gate that clocks write_active stays closed.
set_false_path -hold -through [get_pins write_clear/Y]

# At release hold is still held low by the same reset, so the write gate
# cannot clock write_bit near the edge that releases it.
set write_bit_register [get_fanin -to [get_ports bit_data] -startpoints_only -only_cells]
set_false_path -hold -through [get_pins -of_objects [get_nets released] -filter "direction == output"] -to [get_pins -of_objects $write_bit_register -filter "lib_pin_name == RESET_B"]

# code_due moves only in low halves, while CLK holds the code gate's output
# low, so it cannot move PRE at the falling edge. The gate's own enable check
# times it instead.
set_false_path -hold -through [get_pins {high_gate[0].cell/A_N}] -to [get_ports pre]
