* port lists of four sg13g2_stdcell cells, bodies left out
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
.subckt sg13g2_nor2b_1 Y A
+ B_N VDD VSS
.ends
