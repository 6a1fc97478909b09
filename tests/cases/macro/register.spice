* kit netlist stand-in: one register with its input NAND and one clock device
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Db D net10 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN1 net10 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Db RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP1 Db D VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
.ends
