* the same cells with their ports in another order
.subckt sg13g2_inv_1 A Y VSS VDD
.ends
.subckt sg13g2_buf_1 A X VSS VDD
.ends
.subckt sg13g2_nand2b_1 B A_N Y VSS VDD
.ends
.subckt sg13g2_nor2b_1 B_N A Y VSS VDD
.ends
