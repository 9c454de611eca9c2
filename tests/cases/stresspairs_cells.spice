* Two kit-named cells and devices of the macro's own around them
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 net1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt hulotp VDD VSS A B Y Z
x1 Y A B VDD VSS sg13g2_nand2_1
x2 Z A B VDD VSS sg13g2_nand2_1
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMH Y B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
