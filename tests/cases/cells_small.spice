* Pin orders as in sg13g2_stdcell, devices left out
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D
+ RESET_B VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
