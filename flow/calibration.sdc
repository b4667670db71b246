# Calibration logic at the fastest sensor clock
current_design calibration

# The platform reads the period for ABC from the first "-period N " it finds,
# so it stays a literal here.
create_clock -name CLK -period 100 [get_ports CLK]

# Ports
set io_delay 20
set_input_delay $io_delay -clock CLK [all_inputs -no_clocks]
set_output_delay $io_delay -clock CLK [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Resets
# BIASOK and READY come from the supply detector, asynchronous to CLK, so they
# are left untimed. Timed against CLK, the reset into the clock gate's latch
# reads as a 30 ns hold miss at the gate, which hold repair pads with buffers.
# The two coarse-sequence flops are clocked by READY's fall, so this also
# leaves their paths untimed: they change only while READY is low, when the
# search is held in reset and CLK is stopped, and the search copies them on
# its first CLK after release.
set_false_path -from [get_ports {BIASOK READY}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
