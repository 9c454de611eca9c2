v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=WLEN}
C {ipin.sym} -200 20 0 0 {name=p2 lab=RDM_H}
C {opin.sym} -200 40 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 80 0 0 {name=p5 lab=VPP}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
T {INPUTS} 120 130 0 0 0.5 0.5 {}
T {WLEN drives thick-oxide gates only, since the shifter nodes swing to VPPE and the bypass turns on while VPP still overshoots VDD after program. The bypass has an inverter of its own.} 1320 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=MPR l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l1 sig_type=std_logic lab=wlr}
C {lab_pin.sym} 220 230 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 260 0 0 {name=l3 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 220 260 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {read bypass, WL off in 1.5 ns} 140 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 260 0 0 {name=MNR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l5 sig_type=std_logic lab=wlr}
C {lab_pin.sym} 700 290 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 260 0 0 {name=l7 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 700 260 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {read bypass, WL on in 2 ns} 620 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 260 0 0 {name=MPI l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 290 0 1 {name=l9 sig_type=std_logic lab=wly}
C {lab_pin.sym} 1180 230 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 260 0 0 {name=l11 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1180 260 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {shifter input, program timing} 1100 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 260 0 0 {name=MNI l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 230 0 1 {name=l13 sig_type=std_logic lab=wly}
C {lab_pin.sym} 1660 290 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 260 0 0 {name=l15 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1660 260 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {slow fall, shifter side held low} 1580 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 260 0 0 {name=MPJ l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 290 0 1 {name=l17 sig_type=std_logic lab=wlx}
C {lab_pin.sym} 2140 230 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 260 0 0 {name=l19 sig_type=std_logic lab=wly}
C {lab_pin.sym} 2140 260 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {shifter input, program timing} 2060 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 260 0 0 {name=MNJ l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l21 sig_type=std_logic lab=wlx}
C {lab_pin.sym} 2620 290 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 260 0 0 {name=l23 sig_type=std_logic lab=wly}
C {lab_pin.sym} 2620 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {slow fall, shifter side held low} 2540 340 0 0 0.2 0.2 {layer=8}
T {LEVEL SHIFTER} 120 630 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 760 0 0 {name=MNLX l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 790 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 760 0 0 {name=l27 sig_type=std_logic lab=wlx}
C {lab_pin.sym} 220 760 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {beats 0.3/1 pull-up at 3.46 V} 140 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 760 0 0 {name=MNLY l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 730 0 1 {name=l29 sig_type=std_logic lab=y_l}
C {lab_pin.sym} 700 790 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 760 0 0 {name=l31 sig_type=std_logic lab=wly}
C {lab_pin.sym} 700 760 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {beats 0.3/1 pull-up at 3.46 V} 620 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 760 0 0 {name=MPLX l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 790 0 1 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 730 0 1 {name=l34 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1140 760 0 0 {name=l35 sig_type=std_logic lab=y_l}
C {lab_pin.sym} 1180 760 0 1 {name=l36 sig_type=std_logic lab=VPP}
T {weak latch pull-up} 1100 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 760 0 0 {name=MPLY l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 790 0 1 {name=l37 sig_type=std_logic lab=y_l}
C {lab_pin.sym} 1660 730 0 1 {name=l38 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1620 760 0 0 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1660 760 0 1 {name=l40 sig_type=std_logic lab=VPP}
T {weak latch pull-up} 1580 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 760 0 0 {name=MNLR l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 730 0 1 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2140 790 0 1 {name=l42 sig_type=std_logic lab=wlr}
C {lab_pin.sym} 2100 760 0 0 {name=l43 sig_type=std_logic lab=RDM_H}
C {lab_pin.sym} 2140 760 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {read bypass, VPP equals VDD} 2060 840 0 0 0.2 0.2 {layer=8}
T {OUTPUT} 120 1130 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1260 0 0 {name=MPO l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 1 {name=l45 sig_type=std_logic lab=WL}
C {lab_pin.sym} 220 1230 0 1 {name=l46 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 180 1260 0 0 {name=l47 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 1260 0 1 {name=l48 sig_type=std_logic lab=VPP}
T {WL up in 2 ns at VPP 1.08 V} 140 1340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1260 0 0 {name=MNO l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1230 0 1 {name=l49 sig_type=std_logic lab=WL}
C {lab_pin.sym} 700 1290 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1260 0 0 {name=l51 sig_type=std_logic lab=gate}
C {lab_pin.sym} 700 1260 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {L 0.6, swings 3.46 V} 620 1340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 3080 840 0 0 {name=CKYL
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X}
N 3080 810 3080 780 {lab=y_l}
N 3080 870 3080 900 {lab=VSS}
C {devices/lab_pin.sym} 3080 780 0 0 {name=l53 sig_type=std_logic lab=y_l}
C {devices/lab_pin.sym} 3080 900 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {holds y_l as its pull-up drain falls} 3020 920 0 0 0.2 0.2 {layer=8}
