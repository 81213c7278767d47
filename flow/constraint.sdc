# ------------------------------------------------------------------
# constraint.sdc: ook_seq at 64 MHz, 5 % derate
# ------------------------------------------------------------------
current_design ook_seq

# ---- clock
set period 15.625
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {RAMP[*]}]

# DATA and PD arrive with no relation to CLK and are synchronised on chip (PD's release too), so
# they are not timed. PD still sets the reset synchroniser at once.
set_false_path -from [get_ports {DATA PD}]

# ---- outputs
# to the modulator's segment gates
set_load 0.010 [all_outputs]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
