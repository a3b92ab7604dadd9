# Sequencer constraints

# Clock
create_clock -name CLK -period 195.3125 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK EN BIT}]
set_load 0.01 [all_outputs]

# Comparator bit
# BIT comes from the comparator's retiming flop, clocked td after CLK rises
# (4 ns at ff_hot to 8 ns at ss_cold), plus that flop's clock-to-output of up
# to 2 ns.
set_input_delay -clock CLK -max 10.0 [get_ports BIT]
set_input_delay -clock CLK -min 4.0 [get_ports BIT]

# Output stream
# DOUT leaves the macro for the decimator, which samples it on the next
# rising edge: leave it a quarter period for the route and the receiver's
# setup, and claim no hold credit from the route.
set_output_delay -clock CLK -max 48.8 [get_ports DOUT]
set_output_delay -clock CLK -min 0.0 [get_ports DOUT]

# Comparator clock enable
# CK_EN is launched on a falling edge and the comparator's clock gate takes it
# before the next rising edge: allow 1 ns for that gate's setup.
set_output_delay -clock CLK -max 1.0 [get_ports CK_EN]
set_output_delay -clock CLK -min 0.0 [get_ports CK_EN]

# Level controls and status
# EN_B, RST and READY switch the bias, the integrators' reset switches and the
# MCU's status line, which need them settled within a tenth of a period.
set_output_delay -clock CLK -max 19.5 [get_ports {EN_B RST READY}]
set_output_delay -clock CLK -min 0.0 [get_ports {EN_B RST READY}]

# Asynchronous enable
# EN clears every flop directly and reaches the clock gate only through the
# two-flop synchroniser. The gated-clock flops see no clock edge while EN
# rises, and the synchroniser's first stage resolves the release, so no
# recovery or removal check holds. Bound its paths to half a period, output
# budgets included, so that the clears and the outputs they drive settle
# within the cycle in which EN falls, and cut its hold checks. Its input delay
# only marks it constrained, since the bound replaces every check it starts.
set_input_delay -clock CLK 0.0 [get_ports EN]
set_max_delay 97.66 -ignore_clock_latency -from [get_ports EN]
set_false_path -hold -from [get_ports EN]
