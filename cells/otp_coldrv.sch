v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D0}
C {ipin.sym} -200 20 0 0 {name=p2 lab=D1}
C {ipin.sym} -200 40 0 0 {name=p3 lab=SLHIB_H}
C {ipin.sym} -200 60 0 0 {name=p4 lab=VISEL_H}
C {ipin.sym} -200 80 0 0 {name=p5 lab=LVI_H}
C {ipin.sym} -200 100 0 0 {name=p6 lab=BLVI_H}
C {ipin.sym} -200 120 0 0 {name=p7 lab=RDAB_H}
C {ipin.sym} -200 140 0 0 {name=p8 lab=RDBB_H}
C {ipin.sym} -200 160 0 0 {name=p9 lab=PDG}
C {ipin.sym} -200 180 0 0 {name=p10 lab=PDB}
C {ipin.sym} -200 200 0 0 {name=p11 lab=PDA}
C {ipin.sym} -200 220 0 0 {name=p12 lab=PDSEL}
C {ipin.sym} -200 240 0 0 {name=p13 lab=SINKEN}
C {ipin.sym} -200 260 0 0 {name=p14 lab=BLHOLD}
C {opin.sym} -200 280 0 0 {name=p15 lab=SLG}
C {opin.sym} -200 300 0 0 {name=p16 lab=SLB}
C {opin.sym} -200 320 0 0 {name=p17 lab=SLA}
C {iopin.sym} -200 340 0 0 {name=p18 lab=BL}
C {iopin.sym} -200 360 0 0 {name=p19 lab=VDD}
C {iopin.sym} -200 380 0 0 {name=p20 lab=VPP}
C {iopin.sym} -200 400 0 0 {name=p21 lab=VI}
C {iopin.sym} -200 420 0 0 {name=p22 lab=VSS}
T {DATA SHIFTERS} 120 130 0 0 0.5 0.5 {}
T {D0 and D1 are held through program, so their VPP copies are static there. d0h is high for D0 = 1, d0l for D0 = 0.} 1320 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=MPD0 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l1 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 220 230 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 260 0 0 {name=l3 sig_type=std_logic lab=D0}
C {lab_pin.sym} 220 260 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {static input, low leakage} 140 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 260 0 0 {name=MND0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l5 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 700 290 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 260 0 0 {name=l7 sig_type=std_logic lab=D0}
C {lab_pin.sym} 700 260 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {static input, low leakage} 620 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 260 0 0 {name=MPD1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 290 0 1 {name=l9 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1180 230 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 260 0 0 {name=l11 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1180 260 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {static input, low leakage} 1100 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 260 0 0 {name=MND1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 230 0 1 {name=l13 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1660 290 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 260 0 0 {name=l15 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1660 260 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {static input, low leakage} 1580 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 260 0 0 {name=MNL0 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 230 0 1 {name=l17 sig_type=std_logic lab=d0l}
C {lab_pin.sym} 2140 290 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 260 0 0 {name=l19 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2140 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {beats 0.3/1 pull-up at 3.46 V} 2060 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 260 0 0 {name=MNH0 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l21 sig_type=std_logic lab=d0h}
C {lab_pin.sym} 2620 290 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 260 0 0 {name=l23 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 2620 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {beats 0.3/1 pull-up at 3.46 V} 2540 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 260 0 0 {name=MPL0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 290 0 1 {name=l25 sig_type=std_logic lab=d0l}
C {lab_pin.sym} 3100 230 0 1 {name=l26 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 3060 260 0 0 {name=l27 sig_type=std_logic lab=d0h}
C {lab_pin.sym} 3100 260 0 1 {name=l28 sig_type=std_logic lab=VPP}
T {weak latch pull-up} 3020 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 260 0 0 {name=MPH0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 290 0 1 {name=l29 sig_type=std_logic lab=d0h}
C {lab_pin.sym} 3580 230 0 1 {name=l30 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 3540 260 0 0 {name=l31 sig_type=std_logic lab=d0l}
C {lab_pin.sym} 3580 260 0 1 {name=l32 sig_type=std_logic lab=VPP}
T {weak latch pull-up} 3500 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MNL1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l33 sig_type=std_logic lab=d1l}
C {lab_pin.sym} 220 530 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 500 0 0 {name=l35 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {beats 0.3/1 pull-up at 3.46 V} 140 580 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 500 0 0 {name=MNH1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l37 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 700 530 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 500 0 0 {name=l39 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 700 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {beats 0.3/1 pull-up at 3.46 V} 620 580 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 500 0 0 {name=MPL1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 530 0 1 {name=l41 sig_type=std_logic lab=d1l}
C {lab_pin.sym} 1180 470 0 1 {name=l42 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1140 500 0 0 {name=l43 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 1180 500 0 1 {name=l44 sig_type=std_logic lab=VPP}
T {weak latch pull-up} 1100 580 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 500 0 0 {name=MPH1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 530 0 1 {name=l45 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 1660 470 0 1 {name=l46 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1620 500 0 0 {name=l47 sig_type=std_logic lab=d1l}
C {lab_pin.sym} 1660 500 0 1 {name=l48 sig_type=std_logic lab=VPP}
T {weak latch pull-up} 1580 580 0 0 0.2 0.2 {layer=8}
T {SLG DRIVER, DATA 00 BLOWS IT} 120 870 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MPUG1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l49 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 220 970 0 1 {name=l50 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 180 1000 0 0 {name=l51 sig_type=std_logic lab=SLHIB_H}
C {lab_pin.sym} 220 1000 0 1 {name=l52 sig_type=std_logic lab=VPP}
T {SL to VPPE in S3, three in series} 140 1080 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1000 0 0 {name=MPUG2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1030 0 1 {name=l53 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 700 970 0 1 {name=l54 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 660 1000 0 0 {name=l55 sig_type=std_logic lab=d0h}
C {lab_pin.sym} 700 1000 0 1 {name=l56 sig_type=std_logic lab=VPP}
T {on for its data type only} 620 1080 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 1000 0 0 {name=MPUG3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1030 0 1 {name=l57 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 1180 970 0 1 {name=l58 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 1140 1000 0 0 {name=l59 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 1180 1000 0 1 {name=l60 sig_type=std_logic lab=VPP}
T {on for its data type only} 1100 1080 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 1000 0 0 {name=MVIG1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 970 0 1 {name=l61 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 1660 1030 0 1 {name=l62 sig_type=std_logic lab=VI}
C {lab_pin.sym} 1620 1000 0 0 {name=l63 sig_type=std_logic lab=VISEL_H}
C {lab_pin.sym} 1660 1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {passes VI, gate at VPPE} 1580 1080 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 1000 0 0 {name=MVIG2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 970 0 1 {name=l65 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 2140 1030 0 1 {name=l66 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2100 1000 0 0 {name=l67 sig_type=std_logic lab=LVI_H}
C {lab_pin.sym} 2140 1000 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {VI for other types, two in series} 2060 1080 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1000 0 0 {name=MVIG3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l69 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2620 1030 0 1 {name=l70 sig_type=std_logic lab=VI}
C {lab_pin.sym} 2580 1000 0 0 {name=l71 sig_type=std_logic lab=d0h}
C {lab_pin.sym} 2620 1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {off for its data type only} 2540 1080 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 1000 0 0 {name=MVIG4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 970 0 1 {name=l73 sig_type=std_logic lab=vg}
C {lab_pin.sym} 3100 1030 0 1 {name=l74 sig_type=std_logic lab=VI}
C {lab_pin.sym} 3060 1000 0 0 {name=l75 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 3100 1000 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {off for its data type only} 3020 1080 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 1000 0 0 {name=MPDG1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 970 0 1 {name=l77 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 3580 1030 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3540 1000 0 0 {name=l79 sig_type=std_logic lab=PDG}
C {lab_pin.sym} 3580 1000 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {read return of cell current} 3500 1080 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1240 0 0 {name=MPDG2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1210 0 1 {name=l81 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 220 1270 0 1 {name=l82 sig_type=std_logic lab=qg1}
C {lab_pin.sym} 180 1240 0 0 {name=l83 sig_type=std_logic lab=PDSEL}
C {lab_pin.sym} 220 1240 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {SL to VSS in S5, three in series} 140 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1240 0 0 {name=MPDG3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1210 0 1 {name=l85 sig_type=std_logic lab=qg1}
C {lab_pin.sym} 700 1270 0 1 {name=l86 sig_type=std_logic lab=qg2}
C {lab_pin.sym} 660 1240 0 0 {name=l87 sig_type=std_logic lab=d0l}
C {lab_pin.sym} 700 1240 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {on for its data type only} 620 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1240 0 0 {name=MPDG4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1210 0 1 {name=l89 sig_type=std_logic lab=qg2}
C {lab_pin.sym} 1180 1270 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1240 0 0 {name=l91 sig_type=std_logic lab=d1l}
C {lab_pin.sym} 1180 1240 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {on for its data type only} 1100 1320 0 0 0.2 0.2 {layer=8}
T {SLB DRIVER, DATA 01 BLOWS IT} 120 1610 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1740 0 0 {name=MPUB1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l93 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 220 1710 0 1 {name=l94 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 180 1740 0 0 {name=l95 sig_type=std_logic lab=SLHIB_H}
C {lab_pin.sym} 220 1740 0 1 {name=l96 sig_type=std_logic lab=VPP}
T {SL to VPPE in S3, three in series} 140 1820 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1740 0 0 {name=MPUB2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1770 0 1 {name=l97 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 700 1710 0 1 {name=l98 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 660 1740 0 0 {name=l99 sig_type=std_logic lab=d0l}
C {lab_pin.sym} 700 1740 0 1 {name=l100 sig_type=std_logic lab=VPP}
T {on for its data type only} 620 1820 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 1740 0 0 {name=MPUB3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1770 0 1 {name=l101 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 1180 1710 0 1 {name=l102 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1140 1740 0 0 {name=l103 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 1180 1740 0 1 {name=l104 sig_type=std_logic lab=VPP}
T {on for its data type only} 1100 1820 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 1740 0 0 {name=MPRB l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1770 0 1 {name=l105 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 1660 1710 0 1 {name=l106 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1620 1740 0 0 {name=l107 sig_type=std_logic lab=RDBB_H}
C {lab_pin.sym} 1660 1740 0 1 {name=l108 sig_type=std_logic lab=VPP}
T {SL up in 2.5 ns at VPP 1.08 V} 1580 1820 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 1740 0 0 {name=MVIB1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1710 0 1 {name=l109 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 2140 1770 0 1 {name=l110 sig_type=std_logic lab=VI}
C {lab_pin.sym} 2100 1740 0 0 {name=l111 sig_type=std_logic lab=VISEL_H}
C {lab_pin.sym} 2140 1740 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {passes VI, gate at VPPE} 2060 1820 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1740 0 0 {name=MVIB2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1710 0 1 {name=l113 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 2620 1770 0 1 {name=l114 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2580 1740 0 0 {name=l115 sig_type=std_logic lab=LVI_H}
C {lab_pin.sym} 2620 1740 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {VI for other types, two in series} 2540 1820 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 1740 0 0 {name=MVIB3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1710 0 1 {name=l117 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3100 1770 0 1 {name=l118 sig_type=std_logic lab=VI}
C {lab_pin.sym} 3060 1740 0 0 {name=l119 sig_type=std_logic lab=d0l}
C {lab_pin.sym} 3100 1740 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {off for its data type only} 3020 1820 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 1740 0 0 {name=MVIB4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1710 0 1 {name=l121 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3580 1770 0 1 {name=l122 sig_type=std_logic lab=VI}
C {lab_pin.sym} 3540 1740 0 0 {name=l123 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 3580 1740 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {off for its data type only} 3500 1820 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1980 0 0 {name=MPDB1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1950 0 1 {name=l125 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 220 2010 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1980 0 0 {name=l127 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 220 1980 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {read return of cell current} 140 2060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1980 0 0 {name=MPDB2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1950 0 1 {name=l129 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 700 2010 0 1 {name=l130 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 660 1980 0 0 {name=l131 sig_type=std_logic lab=PDSEL}
C {lab_pin.sym} 700 1980 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {SL to VSS in S5, three in series} 620 2060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1980 0 0 {name=MPDB3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1950 0 1 {name=l133 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1180 2010 0 1 {name=l134 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1140 1980 0 0 {name=l135 sig_type=std_logic lab=d0h}
C {lab_pin.sym} 1180 1980 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {on for its data type only} 1100 2060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 1980 0 0 {name=MPDB4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1950 0 1 {name=l137 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1660 2010 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1980 0 0 {name=l139 sig_type=std_logic lab=d1l}
C {lab_pin.sym} 1660 1980 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {on for its data type only} 1580 2060 0 0 0.2 0.2 {layer=8}
T {SLA DRIVER, DATA 10 BLOWS IT} 120 2350 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2480 0 0 {name=MPUA1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2510 0 1 {name=l141 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 220 2450 0 1 {name=l142 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 180 2480 0 0 {name=l143 sig_type=std_logic lab=SLHIB_H}
C {lab_pin.sym} 220 2480 0 1 {name=l144 sig_type=std_logic lab=VPP}
T {SL to VPPE in S3, three in series} 140 2560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 2480 0 0 {name=MPUA2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2510 0 1 {name=l145 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 700 2450 0 1 {name=l146 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 660 2480 0 0 {name=l147 sig_type=std_logic lab=d0h}
C {lab_pin.sym} 700 2480 0 1 {name=l148 sig_type=std_logic lab=VPP}
T {on for its data type only} 620 2560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 2480 0 0 {name=MPUA3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2510 0 1 {name=l149 sig_type=std_logic lab=SLA}
C {lab_pin.sym} 1180 2450 0 1 {name=l150 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 1140 2480 0 0 {name=l151 sig_type=std_logic lab=d1l}
C {lab_pin.sym} 1180 2480 0 1 {name=l152 sig_type=std_logic lab=VPP}
T {on for its data type only} 1100 2560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 2480 0 0 {name=MPRA l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 2510 0 1 {name=l153 sig_type=std_logic lab=SLA}
C {lab_pin.sym} 1660 2450 0 1 {name=l154 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1620 2480 0 0 {name=l155 sig_type=std_logic lab=RDAB_H}
C {lab_pin.sym} 1660 2480 0 1 {name=l156 sig_type=std_logic lab=VPP}
T {SL up in 2.5 ns at VPP 1.08 V} 1580 2560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 2480 0 0 {name=MVIA1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 2450 0 1 {name=l157 sig_type=std_logic lab=SLA}
C {lab_pin.sym} 2140 2510 0 1 {name=l158 sig_type=std_logic lab=VI}
C {lab_pin.sym} 2100 2480 0 0 {name=l159 sig_type=std_logic lab=VISEL_H}
C {lab_pin.sym} 2140 2480 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {passes VI, gate at VPPE} 2060 2560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2480 0 0 {name=MVIA2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2450 0 1 {name=l161 sig_type=std_logic lab=SLA}
C {lab_pin.sym} 2620 2510 0 1 {name=l162 sig_type=std_logic lab=va}
C {lab_pin.sym} 2580 2480 0 0 {name=l163 sig_type=std_logic lab=LVI_H}
C {lab_pin.sym} 2620 2480 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {VI for other types, two in series} 2540 2560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 2480 0 0 {name=MVIA3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 2450 0 1 {name=l165 sig_type=std_logic lab=va}
C {lab_pin.sym} 3100 2510 0 1 {name=l166 sig_type=std_logic lab=VI}
C {lab_pin.sym} 3060 2480 0 0 {name=l167 sig_type=std_logic lab=d0h}
C {lab_pin.sym} 3100 2480 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {off for its data type only} 3020 2560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 2480 0 0 {name=MVIA4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 2450 0 1 {name=l169 sig_type=std_logic lab=va}
C {lab_pin.sym} 3580 2510 0 1 {name=l170 sig_type=std_logic lab=VI}
C {lab_pin.sym} 3540 2480 0 0 {name=l171 sig_type=std_logic lab=d1l}
C {lab_pin.sym} 3580 2480 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {off for its data type only} 3500 2560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2720 0 0 {name=MPDA1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2690 0 1 {name=l173 sig_type=std_logic lab=SLA}
C {lab_pin.sym} 220 2750 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 2720 0 0 {name=l175 sig_type=std_logic lab=PDA}
C {lab_pin.sym} 220 2720 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {read return of cell current} 140 2800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 2720 0 0 {name=MPDA2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2690 0 1 {name=l177 sig_type=std_logic lab=SLA}
C {lab_pin.sym} 700 2750 0 1 {name=l178 sig_type=std_logic lab=qa1}
C {lab_pin.sym} 660 2720 0 0 {name=l179 sig_type=std_logic lab=PDSEL}
C {lab_pin.sym} 700 2720 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {SL to VSS in S5, three in series} 620 2800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 2720 0 0 {name=MPDA3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2690 0 1 {name=l181 sig_type=std_logic lab=qa1}
C {lab_pin.sym} 1180 2750 0 1 {name=l182 sig_type=std_logic lab=qa2}
C {lab_pin.sym} 1140 2720 0 0 {name=l183 sig_type=std_logic lab=d0l}
C {lab_pin.sym} 1180 2720 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {on for its data type only} 1100 2800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 2720 0 0 {name=MPDA4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2690 0 1 {name=l185 sig_type=std_logic lab=qa2}
C {lab_pin.sym} 1660 2750 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2720 0 0 {name=l187 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 1660 2720 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {on for its data type only} 1580 2800 0 0 0.2 0.2 {layer=8}
T {BITLINE PASS AND SINK} 120 3090 0 0 0.5 0.5 {}
T {A column with data 11 keeps its BL at VI through the LVI_H branch while BLVI_H is off.} 1320 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3220 0 0 {name=MBP1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3190 0 1 {name=l189 sig_type=std_logic lab=BL}
C {lab_pin.sym} 220 3250 0 1 {name=l190 sig_type=std_logic lab=VI}
C {lab_pin.sym} 180 3220 0 0 {name=l191 sig_type=std_logic lab=BLVI_H}
C {lab_pin.sym} 220 3220 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {BL to VI in program} 140 3300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 3220 0 0 {name=MBP2 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3190 0 1 {name=l193 sig_type=std_logic lab=BL}
C {lab_pin.sym} 700 3250 0 1 {name=l194 sig_type=std_logic lab=b1}
C {lab_pin.sym} 660 3220 0 0 {name=l195 sig_type=std_logic lab=LVI_H}
C {lab_pin.sym} 700 3220 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {data 11 only, three in series} 620 3300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 3220 0 0 {name=MBP3 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3190 0 1 {name=l197 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1180 3250 0 1 {name=l198 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1140 3220 0 0 {name=l199 sig_type=std_logic lab=d0h}
C {lab_pin.sym} 1180 3220 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {data 11 only, three in series} 1100 3300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 3220 0 0 {name=MBP4 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 3190 0 1 {name=l201 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1660 3250 0 1 {name=l202 sig_type=std_logic lab=VI}
C {lab_pin.sym} 1620 3220 0 0 {name=l203 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 1660 3220 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {data 11 only, three in series} 1580 3300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 3220 0 0 {name=MSK l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 3190 0 1 {name=l205 sig_type=std_logic lab=BL}
C {lab_pin.sym} 2140 3250 0 1 {name=l206 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2100 3220 0 0 {name=l207 sig_type=std_logic lab=SINKEN}
C {lab_pin.sym} 2140 3220 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {saturated, limits sink to 80 uA} 2060 3300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 3220 0 0 {name=MSKA l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 3190 0 1 {name=l209 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2620 3250 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 3220 0 0 {name=l211 sig_type=std_logic lab=d0l}
C {lab_pin.sym} 2620 3220 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {wide, so MSK sets the current} 2540 3300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 3220 0 0 {name=MSKB l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 3190 0 1 {name=l213 sig_type=std_logic lab=k1}
C {lab_pin.sym} 3100 3250 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 3220 0 0 {name=l215 sig_type=std_logic lab=d1l}
C {lab_pin.sym} 3100 3220 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {wide, so MSK sets the current} 3020 3300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 3220 0 0 {name=MHD l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 3190 0 1 {name=l217 sig_type=std_logic lab=BL}
C {lab_pin.sym} 3580 3250 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3540 3220 0 0 {name=l219 sig_type=std_logic lab=BLHOLD}
C {lab_pin.sym} 3580 3220 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {weak, the precharge may start against it} 3500 3300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 4520 300 0 0 {name=CKD0H
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
N 4520 270 4520 240 {lab=VPP}
N 4520 330 4520 360 {lab=d0h}
C {devices/lab_pin.sym} 4520 240 0 0 {name=l221 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 4520 360 0 0 {name=l222 sig_type=std_logic lab=d0h}
T {ties d0h to VPP against gate kicks} 4460 380 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 5000 300 0 0 {name=CKD0L
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
N 5000 270 5000 240 {lab=VPP}
N 5000 330 5000 360 {lab=d0l}
C {devices/lab_pin.sym} 5000 240 0 0 {name=l223 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 5000 360 0 0 {name=l224 sig_type=std_logic lab=d0l}
T {ties d0l to VPP against gate kicks} 4940 380 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 5480 300 0 0 {name=CKD1H
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
N 5480 270 5480 240 {lab=VPP}
N 5480 330 5480 360 {lab=d1h}
C {devices/lab_pin.sym} 5480 240 0 0 {name=l225 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 5480 360 0 0 {name=l226 sig_type=std_logic lab=d1h}
T {ties d1h to VPP against gate kicks} 5420 380 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 5960 300 0 0 {name=CKD1L
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
N 5960 270 5960 240 {lab=VPP}
N 5960 330 5960 360 {lab=d1l}
C {devices/lab_pin.sym} 5960 240 0 0 {name=l227 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 5960 360 0 0 {name=l228 sig_type=std_logic lab=d1l}
T {ties d1l to VPP against gate kicks} 5900 380 0 0 0.2 0.2 {layer=8}
