* gates_small.spice from gates_small.json
.subckt top clk a_0_ a_1_ y_0_ y_1_ q VDDD VSSD
Xu1 mid a_0_ VDDD VSSD sg13g2_inv_1
Xu2 y_0_ mid a_1_ VDDD VSSD sg13g2_nand2_1
Xg_inv y_1_ a_1_ VDDD VSSD sg13g2_inv_1
Xflop q open_flop_Q_N clk n9 mid VDDD VSSD sg13g2_dfrbp_1
Xu3 n9 VDDD VSSD sg13g2_tiehi
CW0 a_0_ VSSD 1f
CW1 a_1_ VSSD 1f
CW2 clk VSSD 1f
CW3 mid VSSD 1f
CW4 n9 VSSD 1f
CW5 open_flop_Q_N VSSD 1f
CW6 q VSSD 1f
CW7 y_0_ VSSD 1f
CW8 y_1_ VSSD 1f
.ends top
