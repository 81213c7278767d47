* AUTERN sequencer power bench
* ------------------------------------------------------------------
* seq_power.spice: ook_seq gate netlist, power by state at 64 MHz
* ------------------------------------------------------------------
.include board.spice
* benches/seq_power.py includes the kit's standard cells after this netlist.
.include ../build/netlist/ook_seq.spice

.param tclk = 15.625n
.param tedge = 200p

* ---- supplies, loads on their own
Vvdds VDDS_S 0 {vddl}
Xsup  VDDS_S VDDS supply
Vload VLOAD 0 {vddl}

* ---- clock
Vclk CLK_S 0 PULSE(0 {vddl} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk CLK_S CLK 100

* ---- PD, DATA high, RAMP = 0
Vpd   PD_S 0 PWL(0 {vddl} {11.5*tclk} {vddl} {11.5*tclk+1n} 0)
Rpd   PD_S PD 10k
Vdata DATA_S 0 {vddl}
Rdata DATA_S DATA 10k
Rr1   RAMP1 0 10k
Rr0   RAMP0 0 10k

* ---- sequencer
Xseq CLK PD DATA RAMP1 RAMP0 SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4
+ SEG3 SEG2 SEG1 SEG0 PDG BLEED VDDS 0 ook_seq

* ---- loads, one inverter a pin
XL15 SEG15 0 0 VLOAD VLOAD Y15 sky130_fd_sc_hd__inv_1
XL14 SEG14 0 0 VLOAD VLOAD Y14 sky130_fd_sc_hd__inv_1
XL13 SEG13 0 0 VLOAD VLOAD Y13 sky130_fd_sc_hd__inv_1
XL12 SEG12 0 0 VLOAD VLOAD Y12 sky130_fd_sc_hd__inv_1
XL11 SEG11 0 0 VLOAD VLOAD Y11 sky130_fd_sc_hd__inv_1
XL10 SEG10 0 0 VLOAD VLOAD Y10 sky130_fd_sc_hd__inv_1
XL9  SEG9  0 0 VLOAD VLOAD Y9  sky130_fd_sc_hd__inv_1
XL8  SEG8  0 0 VLOAD VLOAD Y8  sky130_fd_sc_hd__inv_1
XL7  SEG7  0 0 VLOAD VLOAD Y7  sky130_fd_sc_hd__inv_1
XL6  SEG6  0 0 VLOAD VLOAD Y6  sky130_fd_sc_hd__inv_1
XL5  SEG5  0 0 VLOAD VLOAD Y5  sky130_fd_sc_hd__inv_1
XL4  SEG4  0 0 VLOAD VLOAD Y4  sky130_fd_sc_hd__inv_1
XL3  SEG3  0 0 VLOAD VLOAD Y3  sky130_fd_sc_hd__inv_1
XL2  SEG2  0 0 VLOAD VLOAD Y2  sky130_fd_sc_hd__inv_1
XL1  SEG1  0 0 VLOAD VLOAD Y1  sky130_fd_sc_hd__inv_1
XL0  SEG0  0 0 VLOAD VLOAD Y0  sky130_fd_sc_hd__inv_1
XLP  PDG   0 0 VLOAD VLOAD YP  sky130_fd_sc_hd__inv_1
XLB  BLEED 0 0 VLOAD VLOAD YB  sky130_fd_sc_hd__inv_1

* ---- power windows, mid-clock to mid-clock
* PD is released at 11.5 clocks and the reset at edge 13. The hold-off starts at edge 14, the key at
* edge 22, codes 1 to 16 at edges 23 to 38, and the control clock is stopped from edge 46.
.meas tran q_pd   integ i(Vvdds) from='2.5*tclk'  to='10.5*tclk'
.meas tran q_ramp integ i(Vvdds) from='22.5*tclk' to='38.5*tclk'
.meas tran q_on   integ i(Vvdds) from='46.5*tclk' to='62.5*tclk'
.meas tran p_pd_mw   param='-q_pd*vddl/(8*tclk)*1e3'
.meas tran p_ramp_mw param='-q_ramp*vddl/(16*tclk)*1e3'
.meas tran p_on_mw   param='-q_on*vddl/(16*tclk)*1e3'

* ---- states at mid-clock
.meas tran pd_pdg_v       find v(PDG)   at='10.5*tclk'
.meas tran pd_seg0_v      find v(SEG0)  at='10.5*tclk'
.meas tran hold_bleed_v   find v(BLEED) at='21.5*tclk'
.meas tran key_pdg_v      find v(PDG)   at='22.5*tclk'
.meas tran key_bleed_v    find v(BLEED) at='22.5*tclk'
.meas tran key_seg0_v     find v(SEG0)  at='22.5*tclk'
.meas tran ramp_seg0_v    find v(SEG0)  at='23.5*tclk'
.meas tran ramp_seg1_v    find v(SEG1)  at='23.5*tclk'
.meas tran ramp_seg15_v   find v(SEG15) at='37.5*tclk'
.meas tran on_seg15_v     find v(SEG15) at='38.5*tclk'
.meas tran on_end_seg15_v find v(SEG15) at='62.5*tclk'
.meas tran on_pdg_v       find v(PDG)   at='62.5*tclk'

.control
set num_threads=1
save vvdds#branch v(PDG) v(BLEED) v(SEG0) v(SEG1) v(SEG15)
tran 500p 985n
.endc
.end
