* yo_a as signoff extract writes it
.subckt yo_a A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u
C0 Y VSS 1f
.ends
