v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 200 0 0 {name=p1 lab=INHEN}
C {devices/iopin.sym} -200 240 0 0 {name=p2 lab=VI}
C {devices/iopin.sym} -200 280 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 320 0 0 {name=p4 lab=VPPE}
C {devices/iopin.sym} -200 360 0 0 {name=p5 lab=VSS}
T {INPUT AND LEVEL SHIFTER} 120 130 0 0 0.5 0.5 {}
T {DIVIDER} 120 790 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=MPINH
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 260 0 0 {name=l1 sig_type=std_logic lab=INHEN}
N 220 230 220 200 {lab=VDD}
N 220 290 220 320 {lab=inhenb}
N 220 260 350 260 {lab=VDD}
C {devices/lab_pin.sym} 220 200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 320 0 1 {name=l3 sig_type=std_logic lab=inhenb}
C {devices/lab_pin.sym} 350 260 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {hv on VDD, low leakage} 140 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 260 0 0 {name=MNINH
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 260 0 0 {name=l5 sig_type=std_logic lab=INHEN}
N 700 230 700 200 {lab=inhenb}
N 700 290 700 320 {lab=VSS}
N 700 260 830 260 {lab=VSS}
C {devices/lab_pin.sym} 700 200 0 1 {name=l6 sig_type=std_logic lab=inhenb}
C {devices/lab_pin.sym} 700 320 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 260 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {slow fall, no kick below VSS} 620 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 260 0 0 {name=MNLS1
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l9 sig_type=std_logic lab=inhend}
N 1180 230 1180 200 {lab=enhb}
N 1180 290 1180 320 {lab=VSS}
N 1180 260 1310 260 {lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l10 sig_type=std_logic lab=enhb}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1310 260 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {beats MPLS1 at sf_cold} 1100 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 260 0 0 {name=MNLS2
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l13 sig_type=std_logic lab=inhenb}
N 1660 230 1660 200 {lab=enh}
N 1660 290 1660 320 {lab=VSS}
N 1660 260 1790 260 {lab=VSS}
C {devices/lab_pin.sym} 1660 200 0 1 {name=l14 sig_type=std_logic lab=enh}
C {devices/lab_pin.sym} 1660 320 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1790 260 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {beats MPLS2 at sf_cold} 1580 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 260 0 0 {name=MPLS1
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 260 0 0 {name=l17 sig_type=std_logic lab=enh}
N 2140 230 2140 200 {lab=VPPE}
N 2140 290 2140 320 {lab=enhb}
N 2140 260 2270 260 {lab=VPPE}
C {devices/lab_pin.sym} 2140 200 0 1 {name=l18 sig_type=std_logic lab=VPPE}
C {devices/lab_pin.sym} 2140 320 0 1 {name=l19 sig_type=std_logic lab=enhb}
C {devices/lab_pin.sym} 2270 260 0 1 {name=l20 sig_type=std_logic lab=VPPE}
T {weak latch pull-up} 2060 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 260 0 0 {name=MPLS2
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 260 0 0 {name=l21 sig_type=std_logic lab=enhb}
N 2620 230 2620 200 {lab=VPPE}
N 2620 290 2620 320 {lab=enh}
N 2620 260 2750 260 {lab=VPPE}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l22 sig_type=std_logic lab=VPPE}
C {devices/lab_pin.sym} 2620 320 0 1 {name=l23 sig_type=std_logic lab=enh}
C {devices/lab_pin.sym} 2750 260 0 1 {name=l24 sig_type=std_logic lab=VPPE}
T {weak latch pull-up} 2540 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 560 0 0 {name=MPOFF
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 560 0 0 {name=l25 sig_type=std_logic lab=enh}
N 220 530 220 500 {lab=VPPE}
N 220 590 220 620 {lab=off}
N 220 560 350 560 {lab=VPPE}
C {devices/lab_pin.sym} 220 500 0 1 {name=l26 sig_type=std_logic lab=VPPE}
C {devices/lab_pin.sym} 220 620 0 1 {name=l27 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 350 560 0 1 {name=l28 sig_type=std_logic lab=VPPE}
T {MTOP and MCLAMP gates} 140 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 560 0 0 {name=MNOFF
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 560 0 0 {name=l29 sig_type=std_logic lab=enh}
N 700 530 700 500 {lab=off}
N 700 590 700 620 {lab=VSS}
N 700 560 830 560 {lab=VSS}
C {devices/lab_pin.sym} 700 500 0 1 {name=l30 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 700 620 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 560 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MTOP and MCLAMP gates} 620 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 560 0 0 {name=MPON
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 560 0 0 {name=l33 sig_type=std_logic lab=off}
N 1180 530 1180 500 {lab=VPPE}
N 1180 590 1180 620 {lab=on}
N 1180 560 1310 560 {lab=VPPE}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l34 sig_type=std_logic lab=VPPE}
C {devices/lab_pin.sym} 1180 620 0 1 {name=l35 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1310 560 0 1 {name=l36 sig_type=std_logic lab=VPPE}
T {MBOT gate} 1100 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 560 0 0 {name=MNON
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 560 0 0 {name=l37 sig_type=std_logic lab=off}
N 1660 530 1660 500 {lab=on}
N 1660 590 1660 620 {lab=VSS}
N 1660 560 1790 560 {lab=VSS}
C {devices/lab_pin.sym} 1660 500 0 1 {name=l38 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1660 620 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1790 560 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {MBOT gate} 1580 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 920 0 0 {name=MTOP
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 920 0 0 {name=l41 sig_type=std_logic lab=off}
N 220 890 220 860 {lab=VPPE}
N 220 950 220 980 {lab=top}
N 220 920 350 920 {lab=VPPE}
C {devices/lab_pin.sym} 220 860 0 1 {name=l42 sig_type=std_logic lab=VPPE}
C {devices/lab_pin.sym} 220 980 0 1 {name=l43 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 350 920 0 1 {name=l44 sig_type=std_logic lab=VPPE}
T {70 ohm, equal to MBOT at tt} 140 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 680 920 0 0 {name=RTOP1
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 680 890 680 860 {lab=top}
N 680 950 680 980 {lab=rt1}
C {devices/lab_pin.sym} 680 860 0 0 {name=l45 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 680 980 0 0 {name=l46 sig_type=std_logic lab=rt1}
T {unit, 4 um wide for matching} 620 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1160 920 0 0 {name=RTOP2
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1160 890 1160 860 {lab=rt1}
N 1160 950 1160 980 {lab=rt2}
C {devices/lab_pin.sym} 1160 860 0 0 {name=l47 sig_type=std_logic lab=rt1}
C {devices/lab_pin.sym} 1160 980 0 0 {name=l48 sig_type=std_logic lab=rt2}
T {unit, 4 um wide for matching} 1100 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1640 920 0 0 {name=RTOP3
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1640 890 1640 860 {lab=rt2}
N 1640 950 1640 980 {lab=rt3}
C {devices/lab_pin.sym} 1640 860 0 0 {name=l49 sig_type=std_logic lab=rt2}
C {devices/lab_pin.sym} 1640 980 0 0 {name=l50 sig_type=std_logic lab=rt3}
T {unit, 4 um wide for matching} 1580 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2120 920 0 0 {name=RTOP4
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2120 890 2120 860 {lab=rt3}
N 2120 950 2120 980 {lab=rt4}
C {devices/lab_pin.sym} 2120 860 0 0 {name=l51 sig_type=std_logic lab=rt3}
C {devices/lab_pin.sym} 2120 980 0 0 {name=l52 sig_type=std_logic lab=rt4}
T {unit, 4 um wide for matching} 2060 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2600 920 0 0 {name=RTOP5
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2600 890 2600 860 {lab=rt4}
N 2600 950 2600 980 {lab=rt5}
C {devices/lab_pin.sym} 2600 860 0 0 {name=l53 sig_type=std_logic lab=rt4}
C {devices/lab_pin.sym} 2600 980 0 0 {name=l54 sig_type=std_logic lab=rt5}
T {unit, 4 um wide for matching} 2540 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 1220 0 0 {name=RTOP6
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 200 1190 200 1160 {lab=rt5}
N 200 1250 200 1280 {lab=rt6}
C {devices/lab_pin.sym} 200 1160 0 0 {name=l55 sig_type=std_logic lab=rt5}
C {devices/lab_pin.sym} 200 1280 0 0 {name=l56 sig_type=std_logic lab=rt6}
T {unit, 4 um wide for matching} 140 1300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 680 1220 0 0 {name=RTOP7
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 680 1190 680 1160 {lab=rt6}
N 680 1250 680 1280 {lab=rt7}
C {devices/lab_pin.sym} 680 1160 0 0 {name=l57 sig_type=std_logic lab=rt6}
C {devices/lab_pin.sym} 680 1280 0 0 {name=l58 sig_type=std_logic lab=rt7}
T {unit, 4 um wide for matching} 620 1300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1160 1220 0 0 {name=RTOP8
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1160 1190 1160 1160 {lab=rt7}
N 1160 1250 1160 1280 {lab=VI}
C {devices/lab_pin.sym} 1160 1160 0 0 {name=l59 sig_type=std_logic lab=rt7}
C {devices/lab_pin.sym} 1160 1280 0 0 {name=l60 sig_type=std_logic lab=VI}
T {unit, 4 um wide for matching} 1100 1300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1640 1220 0 0 {name=RBOT1
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1640 1190 1640 1160 {lab=VI}
N 1640 1250 1640 1280 {lab=rb1}
C {devices/lab_pin.sym} 1640 1160 0 0 {name=l61 sig_type=std_logic lab=VI}
C {devices/lab_pin.sym} 1640 1280 0 0 {name=l62 sig_type=std_logic lab=rb1}
T {unit, 4 um wide for matching} 1580 1300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2120 1220 0 0 {name=RBOT2
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2120 1190 2120 1160 {lab=rb1}
N 2120 1250 2120 1280 {lab=rb2}
C {devices/lab_pin.sym} 2120 1160 0 0 {name=l63 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 2120 1280 0 0 {name=l64 sig_type=std_logic lab=rb2}
T {unit, 4 um wide for matching} 2060 1300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2600 1220 0 0 {name=RBOT3
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2600 1190 2600 1160 {lab=rb2}
N 2600 1250 2600 1280 {lab=rb3}
C {devices/lab_pin.sym} 2600 1160 0 0 {name=l65 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 2600 1280 0 0 {name=l66 sig_type=std_logic lab=rb3}
T {unit, 4 um wide for matching} 2540 1300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 1520 0 0 {name=RBOT4
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 200 1490 200 1460 {lab=rb3}
N 200 1550 200 1580 {lab=rb4}
C {devices/lab_pin.sym} 200 1460 0 0 {name=l67 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 200 1580 0 0 {name=l68 sig_type=std_logic lab=rb4}
T {unit, 4 um wide for matching} 140 1600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 680 1520 0 0 {name=RBOT5
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 680 1490 680 1460 {lab=rb4}
N 680 1550 680 1580 {lab=rb5}
C {devices/lab_pin.sym} 680 1460 0 0 {name=l69 sig_type=std_logic lab=rb4}
C {devices/lab_pin.sym} 680 1580 0 0 {name=l70 sig_type=std_logic lab=rb5}
T {unit, 4 um wide for matching} 620 1600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1160 1520 0 0 {name=RBOT6
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1160 1490 1160 1460 {lab=rb5}
N 1160 1550 1160 1580 {lab=rb6}
C {devices/lab_pin.sym} 1160 1460 0 0 {name=l71 sig_type=std_logic lab=rb5}
C {devices/lab_pin.sym} 1160 1580 0 0 {name=l72 sig_type=std_logic lab=rb6}
T {unit, 4 um wide for matching} 1100 1600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1640 1520 0 0 {name=RBOT7
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1640 1490 1640 1460 {lab=rb6}
N 1640 1550 1640 1580 {lab=rb7}
C {devices/lab_pin.sym} 1640 1460 0 0 {name=l73 sig_type=std_logic lab=rb6}
C {devices/lab_pin.sym} 1640 1580 0 0 {name=l74 sig_type=std_logic lab=rb7}
T {unit, 4 um wide for matching} 1580 1600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2120 1520 0 0 {name=RBOT8
w=4u
l=13.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2120 1490 2120 1460 {lab=rb7}
N 2120 1550 2120 1580 {lab=bot}
C {devices/lab_pin.sym} 2120 1460 0 0 {name=l75 sig_type=std_logic lab=rb7}
C {devices/lab_pin.sym} 2120 1580 0 0 {name=l76 sig_type=std_logic lab=bot}
T {unit, 4 um wide for matching} 2060 1600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1520 0 0 {name=MBOT
l=0.6u
w=28u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 1520 0 0 {name=l77 sig_type=std_logic lab=on}
N 2620 1490 2620 1460 {lab=bot}
N 2620 1550 2620 1580 {lab=VSS}
N 2620 1520 2750 1520 {lab=VSS}
C {devices/lab_pin.sym} 2620 1460 0 1 {name=l78 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 2620 1580 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2750 1520 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {70 ohm, equal to MTOP at tt} 2540 1600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1820 0 0 {name=MCLAMP
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 1820 0 0 {name=l81 sig_type=std_logic lab=off}
N 220 1790 220 1760 {lab=VI}
N 220 1850 220 1880 {lab=VSS}
N 220 1820 350 1820 {lab=VSS}
C {devices/lab_pin.sym} 220 1760 0 1 {name=l82 sig_type=std_logic lab=VI}
C {devices/lab_pin.sym} 220 1880 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 1820 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {empties the decap in 20 ns} 140 1900 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 680 1820 0 0 {name=CVI1
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
N 680 1790 680 1760 {lab=VI}
N 680 1850 680 1880 {lab=VSS}
C {devices/lab_pin.sym} 680 1760 0 0 {name=l85 sig_type=std_logic lab=VI}
C {devices/lab_pin.sym} 680 1880 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {7.8 pF total, S3 push} 620 1900 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1160 1820 0 0 {name=CVI2
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
N 1160 1790 1160 1760 {lab=VI}
N 1160 1850 1160 1880 {lab=VSS}
C {devices/lab_pin.sym} 1160 1760 0 0 {name=l87 sig_type=std_logic lab=VI}
C {devices/lab_pin.sym} 1160 1880 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {7.8 pF total, S3 push} 1100 1900 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1640 1820 0 0 {name=CVI3
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
N 1640 1790 1640 1760 {lab=VI}
N 1640 1850 1640 1880 {lab=VSS}
C {devices/lab_pin.sym} 1640 1760 0 0 {name=l89 sig_type=std_logic lab=VI}
C {devices/lab_pin.sym} 1640 1880 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {7.8 pF total, S3 push} 1580 1900 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2120 1820 0 0 {name=CVI4
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
N 2120 1790 2120 1760 {lab=VI}
N 2120 1850 2120 1880 {lab=VSS}
C {devices/lab_pin.sym} 2120 1760 0 0 {name=l91 sig_type=std_logic lab=VI}
C {devices/lab_pin.sym} 2120 1880 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {7.8 pF total, S3 push} 2060 1900 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 2600 1820 0 0 {name=Cwvi
m=1
value=50f}
N 2600 1790 2600 1760 {lab=VI}
N 2600 1850 2600 1880 {lab=VSS}
C {devices/lab_pin.sym} 2600 1760 0 0 {name=l93 sig_type=std_logic lab=VI}
C {devices/lab_pin.sym} 2600 1880 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {VI route to the drivers} 2540 1900 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 260 0 0 {name=MPINHD
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3060 260 0 0 {name=l95 sig_type=std_logic lab=inhenf}
N 3100 230 3100 200 {lab=VDD}
N 3100 290 3100 320 {lab=inhend}
N 3100 260 3230 260 {lab=VDD}
C {devices/lab_pin.sym} 3100 200 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3100 320 0 1 {name=l97 sig_type=std_logic lab=inhend}
C {devices/lab_pin.sym} 3230 260 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {fast rise} 3020 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 260 0 0 {name=MNINHD
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 260 0 0 {name=l99 sig_type=std_logic lab=inhenf}
N 3580 230 3580 200 {lab=inhend}
N 3580 290 3580 320 {lab=VSS}
N 3580 260 3710 260 {lab=VSS}
C {devices/lab_pin.sym} 3580 200 0 1 {name=l100 sig_type=std_logic lab=inhend}
C {devices/lab_pin.sym} 3580 320 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3710 260 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {slow fall, no kick below VSS} 3500 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 260 0 0 {name=MPINHF
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 260 0 0 {name=l103 sig_type=std_logic lab=INHEN}
N 4060 230 4060 200 {lab=VDD}
N 4060 290 4060 320 {lab=inhenf}
N 4060 260 4190 260 {lab=VDD}
C {devices/lab_pin.sym} 4060 200 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4060 320 0 1 {name=l105 sig_type=std_logic lab=inhenf}
C {devices/lab_pin.sym} 4190 260 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {hv on VDD} 3980 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 4520 260 0 0 {name=MNINHF
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4500 260 0 0 {name=l107 sig_type=std_logic lab=INHEN}
N 4540 230 4540 200 {lab=inhenf}
N 4540 290 4540 320 {lab=VSS}
N 4540 260 4670 260 {lab=VSS}
C {devices/lab_pin.sym} 4540 200 0 1 {name=l108 sig_type=std_logic lab=inhenf}
C {devices/lab_pin.sym} 4540 320 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4670 260 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {hv on VDD} 4460 340 0 0 0.2 0.2 {layer=8}
