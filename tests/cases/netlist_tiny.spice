* tiny in kit cells, converted from netlist_tiny.v by tools/netlist_spice.py
* 2 physical-only cells left out
.subckt tiny clk rst_n a0 a1 y0 y1 copy one q vdd vss
x_1_ joined a0 a1 vdd vss sg13g2_nand2_1
xinv_out y0 joined vdd vss sg13g2_inv_1
x_2_ y1 vss state_0_ a0 vdd vss sg13g2_mux2_1
xstate_0___DFF_PN0_ state_0_ open_state_0___DFF_PN0__Q_N clk joined rst_n vdd vss sg13g2_dfrbp_1
x_3_ q state_0_ vdd vss sg13g2_buf_1
xfeed_copy copy a1 vdd vss sg13g2_buf_1
xtie_one one vdd vss sg13g2_tiehi
.ends tiny
