* Pin orders of the cells in the conversion case, as in the kit's library
.subckt sg13g2_inv_1 Y A VDD VSS
XN Y A VSS VSS nmos
XP Y A VDD VDD pmos
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN Y A n VSS nmos
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
XN Y A_N n VSS nmos
.ends
.subckt sg13g2_nand2b_9 Y A_N B VDD VSS
XN Y A_N n VSS nmos
.ends
.subckt sg13g2_a21oi_1 VSS VDD A1 A2 B1 Y
XN Y A1 n VSS nmos
.ends
.subckt sg13g2_o21ai_1 VDD VSS Y A1 A2 B1
XN Y A1 n VSS nmos
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN Q D n VSS nmos
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_decap_4 VDD VSS
XN VSS VDD VSS VSS nmos
.ends
