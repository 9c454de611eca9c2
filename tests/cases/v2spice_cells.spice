* Stand-in cells with the pin order of the kit's library and toy bodies.

.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
MN0 net1 A1 net2 VSS nmos w=0.64u l=0.13u
MN1 net2 A2 VSS VSS nmos w=0.64u l=0.13u
MN2 net1 B1 VSS VSS nmos w=0.64u l=0.13u
MN3 X net1 VSS VSS nmos w=0.74u l=0.13u
MP0 net3 A1 VDD VDD pmos w=1u l=0.13u
MP1 net3 A2 VDD VDD pmos w=1u l=0.13u
MP2 net1 B1 net3 VDD pmos w=1u l=0.13u
MP3 X net1 VDD VDD pmos w=1.12u l=0.13u
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B
+ VDD VSS
MN0 Q D VSS VSS nmos w=0.74u l=0.13u
MP0 Q D VDD VDD pmos w=1.12u l=0.13u
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS nmos w=0.74u l=0.13u
MP0 Y A VDD VDD pmos w=1.12u l=0.13u
.ends

.subckt sg13g2_buf_1 X A VDD VSS
MN0 net1 A VSS VSS nmos w=0.55u l=0.13u
MN1 X net1 VSS VSS nmos w=0.74u l=0.13u
MP0 net1 A VDD VDD pmos w=0.84u l=0.13u
MP1 X net1 VDD VDD pmos w=1.12u l=0.13u
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
MP0 L_HI VSS VDD VDD pmos w=1u l=0.13u
.ends

.subckt sg13g2_tielo L_LO VDD VSS
MN0 L_LO VDD VSS VSS nmos w=1u l=0.13u
.ends
