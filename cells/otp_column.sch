v {xschem version=3.4.8RC file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -420 -760 0 0 {name=p1 lab=WL0}
C {ipin.sym} -420 -735 0 0 {name=p2 lab=WL1}
C {ipin.sym} -420 -710 0 0 {name=p3 lab=WL2}
C {ipin.sym} -420 -685 0 0 {name=p4 lab=WL3}
C {ipin.sym} -420 -660 0 0 {name=p5 lab=WL4}
C {ipin.sym} -420 -635 0 0 {name=p6 lab=WL5}
C {ipin.sym} -420 -610 0 0 {name=p7 lab=WL6}
C {ipin.sym} -420 -585 0 0 {name=p8 lab=WL7}
C {ipin.sym} -420 -560 0 0 {name=p9 lab=WL8}
C {ipin.sym} -420 -535 0 0 {name=p10 lab=WL9}
C {ipin.sym} -420 -510 0 0 {name=p11 lab=WL10}
C {ipin.sym} -420 -485 0 0 {name=p12 lab=WL11}
C {ipin.sym} -420 -460 0 0 {name=p13 lab=WL12}
C {ipin.sym} -420 -435 0 0 {name=p14 lab=WL13}
C {ipin.sym} -420 -410 0 0 {name=p15 lab=WL14}
C {ipin.sym} -420 -385 0 0 {name=p16 lab=WL15}
C {iopin.sym} -420 -360 0 0 {name=p17 lab=BL}
C {iopin.sym} -420 -335 0 0 {name=p18 lab=SLG}
C {iopin.sym} -420 -310 0 0 {name=p19 lab=SLB}
C {iopin.sym} -420 -285 0 0 {name=p20 lab=SLA}
C {ipin.sym} -420 -260 0 0 {name=p21 lab=BLPREB_H}
C {ipin.sym} -420 -235 0 0 {name=p22 lab=ISO}
C {ipin.sym} -420 -210 0 0 {name=p23 lab=DLPREB}
C {ipin.sym} -420 -185 0 0 {name=p24 lab=LOADB}
C {ipin.sym} -420 -160 0 0 {name=p25 lab=SAENB}
C {opin.sym} -420 -135 0 0 {name=p26 lab=DOUT}
C {iopin.sym} -420 -110 0 0 {name=p27 lab=VDD}
C {iopin.sym} -420 -85 0 0 {name=p28 lab=VPP}
C {iopin.sym} -420 -60 0 0 {name=p29 lab=VSS}
T {ARRAY} -150 -960 0 0 0.3 0.3 {}
C {cells/otp_cell.sym} -100 -900 0 0 {name=xr0}
C {lab_pin.sym} -180 -850 0 0 {name=lv0 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -890 0 0 {name=l30 sig_type=std_logic lab=WL0}
C {lab_pin.sym} -180 -870 0 0 {name=l31 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 -890 0 1 {name=l32 sig_type=std_logic lab=SLG}
C {lab_pin.sym} -20 -870 0 1 {name=l33 sig_type=std_logic lab=SLB}
C {lab_pin.sym} -20 -850 0 1 {name=l34 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} 200 -900 0 0 {name=xr1}
C {lab_pin.sym} 120 -850 0 0 {name=lv1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -890 0 0 {name=l35 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 120 -870 0 0 {name=l36 sig_type=std_logic lab=BL}
C {lab_pin.sym} 280 -890 0 1 {name=l37 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 280 -870 0 1 {name=l38 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 280 -850 0 1 {name=l39 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} 500 -900 0 0 {name=xr2}
C {lab_pin.sym} 420 -850 0 0 {name=lv2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -890 0 0 {name=l40 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 420 -870 0 0 {name=l41 sig_type=std_logic lab=BL}
C {lab_pin.sym} 580 -890 0 1 {name=l42 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 580 -870 0 1 {name=l43 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 580 -850 0 1 {name=l44 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} 800 -900 0 0 {name=xr3}
C {lab_pin.sym} 720 -850 0 0 {name=lv3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -890 0 0 {name=l45 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 720 -870 0 0 {name=l46 sig_type=std_logic lab=BL}
C {lab_pin.sym} 880 -890 0 1 {name=l47 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 880 -870 0 1 {name=l48 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 880 -850 0 1 {name=l49 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} -100 -770 0 0 {name=xr4}
C {lab_pin.sym} -180 -720 0 0 {name=lv4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -760 0 0 {name=l50 sig_type=std_logic lab=WL4}
C {lab_pin.sym} -180 -740 0 0 {name=l51 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 -760 0 1 {name=l52 sig_type=std_logic lab=SLG}
C {lab_pin.sym} -20 -740 0 1 {name=l53 sig_type=std_logic lab=SLB}
C {lab_pin.sym} -20 -720 0 1 {name=l54 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} 200 -770 0 0 {name=xr5}
C {lab_pin.sym} 120 -720 0 0 {name=lv5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -760 0 0 {name=l55 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 120 -740 0 0 {name=l56 sig_type=std_logic lab=BL}
C {lab_pin.sym} 280 -760 0 1 {name=l57 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 280 -740 0 1 {name=l58 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 280 -720 0 1 {name=l59 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} 500 -770 0 0 {name=xr6}
C {lab_pin.sym} 420 -720 0 0 {name=lv6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -760 0 0 {name=l60 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 420 -740 0 0 {name=l61 sig_type=std_logic lab=BL}
C {lab_pin.sym} 580 -760 0 1 {name=l62 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 580 -740 0 1 {name=l63 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 580 -720 0 1 {name=l64 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} 800 -770 0 0 {name=xr7}
C {lab_pin.sym} 720 -720 0 0 {name=lv7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -760 0 0 {name=l65 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 720 -740 0 0 {name=l66 sig_type=std_logic lab=BL}
C {lab_pin.sym} 880 -760 0 1 {name=l67 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 880 -740 0 1 {name=l68 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 880 -720 0 1 {name=l69 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} -100 -640 0 0 {name=xr8}
C {lab_pin.sym} -180 -590 0 0 {name=lv8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -630 0 0 {name=l70 sig_type=std_logic lab=WL8}
C {lab_pin.sym} -180 -610 0 0 {name=l71 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 -630 0 1 {name=l72 sig_type=std_logic lab=SLG}
C {lab_pin.sym} -20 -610 0 1 {name=l73 sig_type=std_logic lab=SLB}
C {lab_pin.sym} -20 -590 0 1 {name=l74 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} 200 -640 0 0 {name=xr9}
C {lab_pin.sym} 120 -590 0 0 {name=lv9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -630 0 0 {name=l75 sig_type=std_logic lab=WL9}
C {lab_pin.sym} 120 -610 0 0 {name=l76 sig_type=std_logic lab=BL}
C {lab_pin.sym} 280 -630 0 1 {name=l77 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 280 -610 0 1 {name=l78 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 280 -590 0 1 {name=l79 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} 500 -640 0 0 {name=xr10}
C {lab_pin.sym} 420 -590 0 0 {name=lv10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -630 0 0 {name=l80 sig_type=std_logic lab=WL10}
C {lab_pin.sym} 420 -610 0 0 {name=l81 sig_type=std_logic lab=BL}
C {lab_pin.sym} 580 -630 0 1 {name=l82 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 580 -610 0 1 {name=l83 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 580 -590 0 1 {name=l84 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} 800 -640 0 0 {name=xr11}
C {lab_pin.sym} 720 -590 0 0 {name=lv11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -630 0 0 {name=l85 sig_type=std_logic lab=WL11}
C {lab_pin.sym} 720 -610 0 0 {name=l86 sig_type=std_logic lab=BL}
C {lab_pin.sym} 880 -630 0 1 {name=l87 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 880 -610 0 1 {name=l88 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 880 -590 0 1 {name=l89 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} -100 -510 0 0 {name=xr12}
C {lab_pin.sym} -180 -460 0 0 {name=lv12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -500 0 0 {name=l90 sig_type=std_logic lab=WL12}
C {lab_pin.sym} -180 -480 0 0 {name=l91 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 -500 0 1 {name=l92 sig_type=std_logic lab=SLG}
C {lab_pin.sym} -20 -480 0 1 {name=l93 sig_type=std_logic lab=SLB}
C {lab_pin.sym} -20 -460 0 1 {name=l94 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} 200 -510 0 0 {name=xr13}
C {lab_pin.sym} 120 -460 0 0 {name=lv13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -500 0 0 {name=l95 sig_type=std_logic lab=WL13}
C {lab_pin.sym} 120 -480 0 0 {name=l96 sig_type=std_logic lab=BL}
C {lab_pin.sym} 280 -500 0 1 {name=l97 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 280 -480 0 1 {name=l98 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 280 -460 0 1 {name=l99 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} 500 -510 0 0 {name=xr14}
C {lab_pin.sym} 420 -460 0 0 {name=lv14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -500 0 0 {name=l100 sig_type=std_logic lab=WL14}
C {lab_pin.sym} 420 -480 0 0 {name=l101 sig_type=std_logic lab=BL}
C {lab_pin.sym} 580 -500 0 1 {name=l102 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 580 -480 0 1 {name=l103 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 580 -460 0 1 {name=l104 sig_type=std_logic lab=SLA}
C {cells/otp_cell.sym} 800 -510 0 0 {name=xr15}
C {lab_pin.sym} 720 -460 0 0 {name=lv15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -500 0 0 {name=l105 sig_type=std_logic lab=WL15}
C {lab_pin.sym} 720 -480 0 0 {name=l106 sig_type=std_logic lab=BL}
C {lab_pin.sym} 880 -500 0 1 {name=l107 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 880 -480 0 1 {name=l108 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 880 -460 0 1 {name=l109 sig_type=std_logic lab=SLA}
T {PRECHARGE, ISOLATION AND LOAD} -150 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -230 0 0 {name=MPRE
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 -200 0 1 {name=l120 sig_type=std_logic lab=BL}
C {lab_pin.sym} -120 -230 0 0 {name=l121 sig_type=std_logic lab=BLPREB_H}
C {lab_pin.sym} -80 -260 0 1 {name=l122 sig_type=std_logic lab=VPP}
C {lab_pin.sym} -80 -230 0 1 {name=l123 sig_type=std_logic lab=VPP}
T {BL up in 4 ns at ss_cold, 0.5u holds VPPE off} -180 -168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -230 0 0 {name=MISO
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -260 0 1 {name=l124 sig_type=std_logic lab=BL}
C {lab_pin.sym} 240 -230 0 0 {name=l125 sig_type=std_logic lab=ISO}
C {lab_pin.sym} 280 -200 0 1 {name=l126 sig_type=std_logic lab=DLINE}
C {lab_pin.sym} 280 -230 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {passes the cell current with small junctions} 180 -168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -230 0 0 {name=MDPRE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -200 0 1 {name=l128 sig_type=std_logic lab=DLINE}
C {lab_pin.sym} 600 -230 0 0 {name=l129 sig_type=std_logic lab=DLPREB}
C {lab_pin.sym} 640 -260 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 -230 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {1u holds DLINE at VDD against program kicks, turn-off kick still small} 540 -168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -230 0 0 {name=MLOAD
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -200 0 1 {name=l132 sig_type=std_logic lab=LOADN}
C {lab_pin.sym} 960 -230 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -260 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -230 0 1 {name=l135 sig_type=std_logic lab=VDD}
T {long channel sets 0.2 uA to 2 uA} 900 -168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -60 0 0 {name=MLOADSW
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -30 0 1 {name=l136 sig_type=std_logic lab=DLINE}
C {lab_pin.sym} 960 -60 0 0 {name=l137 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} 1000 -90 0 1 {name=l138 sig_type=std_logic lab=LOADN}
C {lab_pin.sym} 1000 -60 0 1 {name=l139 sig_type=std_logic lab=VDD}
T {minimum to keep LOADB edges off DLINE} 900 2 0 0 0.2 0.2 {}
T {SENSE AMPLIFIER} -150 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 160 0 0 {name=MEP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 190 0 1 {name=l140 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} -120 160 0 0 {name=l141 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} -80 130 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 160 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {local SAEN inverter} -180 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 330 0 0 {name=MEN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 300 0 1 {name=l144 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} -120 330 0 0 {name=l145 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} -80 360 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 330 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {local SAEN inverter} -180 392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=MSIP
l=0.2u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 190 0 1 {name=l148 sig_type=std_logic lab=SAP}
C {lab_pin.sym} 240 160 0 0 {name=l149 sig_type=std_logic lab=DLINE}
C {lab_pin.sym} 280 130 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 160 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {input ratio puts the trip near mid swing} 180 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 330 0 0 {name=MSCP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 360 0 1 {name=l152 sig_type=std_logic lab=SAOUT}
C {lab_pin.sym} 240 330 0 0 {name=l153 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} 280 300 0 1 {name=l154 sig_type=std_logic lab=SAP}
C {lab_pin.sym} 280 330 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {clock side stronger than the input} 180 392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 0 {name=MSCN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 130 0 1 {name=l156 sig_type=std_logic lab=SAOUT}
C {lab_pin.sym} 600 160 0 0 {name=l157 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 640 190 0 1 {name=l158 sig_type=std_logic lab=SAN}
C {lab_pin.sym} 640 160 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {clock side stronger than the input} 540 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 330 0 0 {name=MSIN
l=0.2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 300 0 1 {name=l160 sig_type=std_logic lab=SAN}
C {lab_pin.sym} 600 330 0 0 {name=l161 sig_type=std_logic lab=DLINE}
C {lab_pin.sym} 640 360 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 330 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {input area for 8 mV trip sigma} 540 392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 330 0 0 {name=MSKN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 300 0 1 {name=l164 sig_type=std_logic lab=SAN}
C {lab_pin.sym} 960 330 0 0 {name=l165 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} 1000 360 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 330 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {minimum, holds SAN while disabled} 900 392 0 0 0.2 0.2 {}
T {OUTPUT LATCH} -150 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 560 0 0 {name=MLP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 590 0 1 {name=l168 sig_type=std_logic lab=Q}
C {lab_pin.sym} -120 560 0 0 {name=l169 sig_type=std_logic lab=SAOUT}
C {lab_pin.sym} -80 530 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 560 0 1 {name=l171 sig_type=std_logic lab=VDD}
T {latch inverter} -180 622 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 730 0 0 {name=MLN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 700 0 1 {name=l172 sig_type=std_logic lab=Q}
C {lab_pin.sym} -120 730 0 0 {name=l173 sig_type=std_logic lab=SAOUT}
C {lab_pin.sym} -80 760 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 730 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {latch inverter} -180 792 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 560 0 0 {name=MKP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 590 0 1 {name=l176 sig_type=std_logic lab=QB}
C {lab_pin.sym} 240 560 0 0 {name=l177 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 530 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 560 0 1 {name=l179 sig_type=std_logic lab=VDD}
T {weak keeper} 180 622 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 730 0 0 {name=MKN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 700 0 1 {name=l180 sig_type=std_logic lab=QB}
C {lab_pin.sym} 240 730 0 0 {name=l181 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 760 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 730 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {weak keeper} 180 792 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 560 0 0 {name=MTP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 590 0 1 {name=l184 sig_type=std_logic lab=SAOUT}
C {lab_pin.sym} 600 560 0 0 {name=l185 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 640 530 0 1 {name=l186 sig_type=std_logic lab=QB}
C {lab_pin.sym} 640 560 0 1 {name=l187 sig_type=std_logic lab=VDD}
T {keeper pass, minimum} 540 622 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 730 0 0 {name=MTN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 700 0 1 {name=l188 sig_type=std_logic lab=SAOUT}
C {lab_pin.sym} 600 730 0 0 {name=l189 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} 640 760 0 1 {name=l190 sig_type=std_logic lab=QB}
C {lab_pin.sym} 640 730 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {keeper pass, minimum} 540 792 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 560 0 0 {name=MOP
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 590 0 1 {name=l192 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 960 560 0 0 {name=l193 sig_type=std_logic lab=SAOUT}
C {lab_pin.sym} 1000 530 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 560 0 1 {name=l195 sig_type=std_logic lab=VDD}
T {drives the DOUT pin} 900 622 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 730 0 0 {name=MON
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 700 0 1 {name=l196 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 960 730 0 0 {name=l197 sig_type=std_logic lab=SAOUT}
C {lab_pin.sym} 1000 760 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 730 0 1 {name=l199 sig_type=std_logic lab=VSS}
T {drives the DOUT pin} 900 792 0 0 0.2 0.2 {}
