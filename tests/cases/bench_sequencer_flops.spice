.subckt sequencer CLK RST_N SLEEP CLKP READY ISO PWR_B VDD VSS
Xready_reg state_clk _02_ rst_sync_n VSS VSS VDD VDD ready_state sky130_fd_sc_hd__dfrtp_1
Xiso_state_reg state_clk _01_ VSS VSS VDD VDD iso_state sky130_fd_sc_hd__dfxtp_1
Xpwr_b_reg state_clk _00_ VSS VSS VDD VDD PWR_B sky130_fd_sc_hd__dfxtp_1
Xother_reg state_clk _03_ VSS VSS VDD VDD spare sky130_fd_sc_hd__dfxtp_1
.ends
