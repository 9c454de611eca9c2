* otp_column in the form of a Magic extraction, written by tests/cases/extracted_column.py
.GLOBAL GND
.subckt otp_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL SLG SLB SLA BLPREB_H ISO DLPREB LOADB SAENB DOUT VDD VPP VSS
X0 xr12_node SLG xr12_node xr12_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X1 BL WL5 xr5_node VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X2 xr7_node SLG xr7_node xr7_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X3 xr7_node SLA xr7_node xr7_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X4 xr15_node SLB xr15_node xr15_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X5 xr0_node WL0 BL VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X6 DLINE DLPREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 pre_layout=0
X7 xr9_node SLA xr9_node xr9_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X8 xr10_node SLA xr10_node xr10_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X9 xr4_node WL4 BL VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X10 xr7_node WL7 BL VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X11 xr11_node SLA xr11_node xr11_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X12 xr8_node WL8 BL VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X13 SAOUT SAENB SAP VDD sg13_lv_pmos w=1u l=0.13u ng=1 pre_layout=0
X14 xr0_node SLG xr0_node xr0_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X15 xr11_node SLG xr11_node xr11_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X16 xr1_node SLG xr1_node xr1_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X17 xr10_node SLB xr10_node xr10_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X18 xr11_node WL11 BL VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X19 BL SLB xr9_node xr9_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X20 xr5_node SLB xr5_node xr5_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X21 VDD SAOUT Q VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 pre_layout=0
X22 QB SAENB SAOUT VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 pre_layout=0
X23 xr2_node SLB xr2_node xr2_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X24 BL WL6 xr6_node VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X25 xr3_node SLG xr3_node xr3_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X26 xr4_node SLG xr4_node xr4_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X27 xr5_node SLG xr5_node xr5_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X28 xr3_node SLA xr3_node xr3_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X29 xr8_node SLG xr8_node xr8_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X30 xr14_node SLG xr14_node xr14_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X31 xr12_node SLA xr12_node xr12_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X32 VDD DLINE SAP VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 pre_layout=0
X33 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 pre_layout=0
X34 xr5_node SLA xr5_node xr5_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X35 VSS SAOUT Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 pre_layout=0
X36 DOUT SAOUT VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 pre_layout=0
X37 SAOUT SAEN QB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 pre_layout=0
X38 BL ISO DLINE VSS sg13_hv_nmos w=2u l=0.45u ng=1 pre_layout=0
X39 xr12_node WL12 BL VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X40 VDD SAOUT DOUT VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0
X41 SAN SAEN SAOUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 pre_layout=0
X42 BL WL15 xr15_node VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X43 xr8_node SLB xr8_node xr8_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X44 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 pre_layout=0
X45 xr6_node SLB xr6_node xr6_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X46 xr4_node SLB xr4_node xr4_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X47 VDD VSS LOADN VDD sg13_lv_pmos w=0.15u l=5u ng=1 pre_layout=0
X48 xr8_node SLA xr8_node xr8_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X49 xr0_node SLB xr0_node xr0_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X50 xr14_node SLA xr14_node xr14_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X51 VDD SAENB SAEN VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 pre_layout=0
X52 xr6_node SLG xr6_node xr6_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X53 BL WL14 xr14_node VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X54 xr15_node SLG xr15_node xr15_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X55 xr0_node SLA xr0_node xr0_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X56 xr9_node SLG xr9_node xr9_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X57 xr14_node SLB xr14_node xr14_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X58 xr10_node WL10 BL VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X59 xr3_node SLB xr3_node xr3_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X60 xr15_node SLA xr15_node xr15_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X61 BL WL9 xr9_node VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X62 xr13_node WL13 BL VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X63 SAN SAENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 pre_layout=0
X64 xr13_node SLB xr13_node xr13_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X65 SAEN SAENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 pre_layout=0
X66 xr7_node SLB xr7_node xr7_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X67 BL WL2 xr2_node VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X68 xr13_node SLG xr13_node xr13_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X69 xr13_node SLA xr13_node xr13_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X70 xr2_node SLA xr2_node xr2_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X71 BL WL1 xr1_node VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X72 xr6_node SLA xr6_node xr6_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X73 VPP BLPREB_H BL VPP sg13_hv_pmos w=4u l=0.5u ng=1 pre_layout=0
X74 xr1_node SLA xr1_node xr1_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X75 VSS DLINE SAN VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 pre_layout=0
X76 xr11_node SLB xr11_node xr11_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X77 BL WL3 xr3_node VSS sg13_hv_nmos w=2u l=0.6u ng=1 pre_layout=0
X78 LOADN LOADB DLINE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 pre_layout=0
X79 xr2_node SLG xr2_node xr2_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X80 xr1_node SLB xr1_node xr1_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X81 xr12_node SLB xr12_node xr12_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X82 xr4_node SLA xr4_node xr4_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
X83 xr10_node SLG xr10_node xr10_node sg13_lv_pmos w=0.5u l=0.5u ng=1 pre_layout=0
Cw0 BL VSS 5.1947e-15
Cw1 BLPREB_H VSS 7.07831e-15
Cw2 DLINE VSS 7.41044e-15
Cw3 DLPREB VSS 2.63228e-15
Cw4 DOUT VSS 1.7009e-14
Cw5 ISO VSS 1.98634e-14
Cw6 LOADB VSS 9.42659e-15
Cw7 LOADN VSS 9.77993e-15
Cw8 Q VSS 1.90052e-15
Cw9 QB VSS 2.22331e-15
Cw10 SAEN VSS 6.98419e-15
Cw11 SAENB VSS 5.44219e-15
Cw12 SAN VSS 1.66113e-14
Cw13 SAOUT VSS 3.39648e-15
Cw14 SAP VSS 6.57295e-16
Cw15 SLA VSS 1.90295e-14
Cw16 SLB VSS 1.06595e-14
Cw17 SLG VSS 3.10273e-15
Cw18 VDD VSS 1.09548e-14
Cw19 VPP VSS 7.35441e-16
Cw20 WL0 VSS 1.06566e-14
Cw21 WL1 VSS 1.95743e-14
Cw22 WL10 VSS 1.72938e-14
Cw23 WL11 VSS 1.39847e-14
Cw24 WL12 VSS 5.37008e-15
Cw25 WL13 VSS 7.46066e-15
Cw26 WL14 VSS 3.50743e-15
Cw27 WL15 VSS 1.54844e-14
Cw28 WL2 VSS 1.07453e-14
Cw29 WL3 VSS 1.56253e-14
Cw30 WL4 VSS 6.72737e-15
Cw31 WL5 VSS 4.61623e-15
Cw32 WL6 VSS 1.62679e-14
Cw33 WL7 VSS 1.97015e-14
Cw34 WL8 VSS 1.70821e-14
Cw35 WL9 VSS 1.61604e-14
Cw36 xr0_node VSS 1.6403e-14
Cw37 xr10_node VSS 1.48495e-14
Cw38 xr11_node VSS 4.68944e-15
Cw39 xr12_node VSS 1.04492e-14
Cw40 xr13_node VSS 7.24014e-15
Cw41 xr14_node VSS 7.73807e-16
Cw42 xr15_node VSS 7.53154e-16
Cw43 xr1_node VSS 5.73249e-15
Cw44 xr2_node VSS 5.33165e-15
Cw45 xr3_node VSS 1.39119e-14
Cw46 xr4_node VSS 1.9139e-14
Cw47 xr5_node VSS 9.05511e-15
Cw48 xr6_node VSS 1.8753e-14
Cw49 xr7_node VSS 1.97632e-14
Cw50 xr8_node VSS 1.9109e-14
Cw51 xr9_node VSS 7.41979e-15
Cw52 BL SLB 1.7e-15
.ends otp_column
