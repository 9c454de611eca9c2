* Stand-in macro of the program check
.subckt hulotp VDD VSS VPPE BUSY
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 SLG0 SLB0 SLA0 BLPREB0 ISO DLPREB LOADB SAENB DOUT0 VDD VPP VSS hulotp_col0
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL1 SLG1 SLB1 SLA1 BLPREB1 ISO DLPREB LOADB SAENB DOUT1 VDD VPP VSS hulotp_col1
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL2 SLG2 SLB2 SLA2 BLPREB2 ISO DLPREB LOADB SAENB DOUT2 VDD VPP VSS hulotp_col2
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL3 SLG3 SLB3 SLA3 BLPREB3 ISO DLPREB LOADB SAENB DOUT3 VDD VPP VSS hulotp_col3
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL4 SLG4 SLB4 SLA4 BLPREB4 ISO DLPREB LOADB SAENB DOUT4 VDD VPP VSS hulotp_col4
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL5 SLG5 SLB5 SLA5 BLPREB5 ISO DLPREB LOADB SAENB DOUT5 VDD VPP VSS hulotp_col5
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL6 SLG6 SLB6 SLA6 BLPREB6 ISO DLPREB LOADB SAENB DOUT6 VDD VPP VSS hulotp_col6
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL7 SLG7 SLB7 SLA7 BLPREB7 ISO DLPREB LOADB SAENB DOUT7 VDD VPP VSS hulotp_col7
xmlva LVA LVB VSS VDD sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmlvb LVC LVD VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmhva HVD HVG HVS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xmhvb HVD HVH VPP VPP sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends hulotp
