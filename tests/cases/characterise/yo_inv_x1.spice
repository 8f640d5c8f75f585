* yo_inv_x1 without parasitics
.subckt yo_inv_x1 A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u
XP Y A VDD VDD sg13_hv_pmos w=1.8u l=0.45u
.ends yo_inv_x1
