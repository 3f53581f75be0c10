* two cells in the kit's pin order, for the netlist converter's tests
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends sg13g2_dfrbp_1
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends sg13g2_nand2_1
