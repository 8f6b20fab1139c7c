# The sequencer's timing: CLK at 40 MHz (architecture, section 2), slow and fast corners each derated 5 %.
current_design sequencer

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports CLK]

# Requests come from the chip's pins, launched at the CLK rise; the core's inputs latch at the CLK rise,
# and a fifth of the period is kept on each side for the pins and the core's input latches.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk [get_ports {RST_N SLEEP WE_REQ SRCH_REQ}]
set_output_delay $io_delay -clock clk [get_ports {PD READY WE SEARCH}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {RST_N SLEEP WE_REQ SRCH_REQ}]

# 5 % derate on every cell and wire delay: late paths 5 % slower, early paths 5 % faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
