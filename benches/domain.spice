* supplied logic for the function benches: ten kit cells behind a kit clock buffer

.subckt domain CLOCKIN VDD VSS
xclockbuf clock CLOCKIN VDD VSS sg13g2_buf_2
xdivide q1 q1n clock q1n VDD VDD VSS sg13g2_dfrbp_1
xshift q2 q2n clock q1 VDD VDD VSS sg13g2_dfrbp_1
xclockinv clockbar clock VDD VSS sg13g2_inv_4
xfan1 f1 clockbar VDD VSS sg13g2_inv_1
xfan2 f2 clockbar VDD VSS sg13g2_inv_1
xfan3 f3 clockbar VDD VSS sg13g2_inv_1
xgate g1 f1 q2 VDD VSS sg13g2_nand2_1
xdrive d1 q1 VDD VSS sg13g2_inv_2
xload l1 d1 VDD VSS sg13g2_inv_1
.ends domain
