* ============================================================================
* seq_flop.spice  short transistor netlists for the flip-flop copies
* ============================================================================

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Db D net10 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN1 net10 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP1 Db D VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN15 Q Db
+ VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
