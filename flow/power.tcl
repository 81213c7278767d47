# ------------------------------------------------------------------
# power.tcl: routed ook_seq's on-state power by Liberty
# ------------------------------------------------------------------
set results $::env(RESULTS)
set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners tt ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95
read_liberty -corner tt           $kit/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -corner ss_100C_1v60 $kit/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner ff_n40C_1v95 $kit/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner ff_100C_1v95 $kit/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
read_vcd -scope on_state_tb/dut $::env(VCD)
report_activity_annotation

foreach corner {tt ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95} {
  puts "corner $corner"
  report_power -corner $corner
}
