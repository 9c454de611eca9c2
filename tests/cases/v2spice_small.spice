.subckt small CLK RSTB D_1 D_0 Q HI LO data_out VDD VSS
X_2_ _0_ D_1 state_0 VSS VDD VSS sg13g2_a21o_1
Xu_core_state_reg_0 state_0 CLK _0_ RSTB VDD VSS sg13g2_dfrbpq_1
X_3_ u_core_next_0 state_0 VDD VSS sg13g2_inv_1
X_4_ _1_ VDD VSS sg13g2_tiehi
X_5_ Q clk_1 u_core_next_0 _1_ VDD VSS sg13g2_dfrbpq_1
X_6_ clk_1 CLK VDD VSS sg13g2_buf_1
X_7_ state_0_1 D_0 VDD VSS sg13g2_buf_1
X_8_ data_out state_0_1 VDD VSS sg13g2_buf_1
Xtie_HI HI VDD VSS sg13g2_tiehi
Xtie_LO LO VDD VSS sg13g2_tielo
.ends small
