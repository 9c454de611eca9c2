v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=WLEN}
C {ipin.sym} -200 -580 0 0 {name=p2 lab=RDM_H}
C {opin.sym} -200 -560 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 -540 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -520 0 0 {name=p5 lab=VPP}
C {iopin.sym} -200 -500 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=wlenb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {drives the read bypass} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=wlenb}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MNLX l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {beats 0.3/1 pull-up at 3.46 V} 70 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=MNLY l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=y_l}
C {lab_pin.sym} -20 360 0 0 {name=l14 sig_type=std_logic lab=wlenb}
C {lab_pin.sym} 20 390 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MPLX l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 340 0 0 0 {name=l18 sig_type=std_logic lab=y_l}
C {lab_pin.sym} 380 -30 0 1 {name=l19 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 380 0 0 1 {name=l20 sig_type=std_logic lab=VPP}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 120 0 0 {name=MPLY l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 1 {name=l21 sig_type=std_logic lab=y_l}
C {lab_pin.sym} 340 120 0 0 {name=l22 sig_type=std_logic lab=gate}
C {lab_pin.sym} 380 90 0 1 {name=l23 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 380 120 0 1 {name=l24 sig_type=std_logic lab=VPP}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 240 0 0 {name=MNLR l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 210 0 1 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 340 240 0 0 {name=l26 sig_type=std_logic lab=RDM_H}
C {lab_pin.sym} 380 270 0 1 {name=l27 sig_type=std_logic lab=wlenb}
C {lab_pin.sym} 380 240 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {read bypass, VPP equals VDD} 430 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 360 0 0 {name=MPO l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 390 0 1 {name=l29 sig_type=std_logic lab=WL}
C {lab_pin.sym} 340 360 0 0 {name=l30 sig_type=std_logic lab=gate}
C {lab_pin.sym} 380 330 0 1 {name=l31 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 380 360 0 1 {name=l32 sig_type=std_logic lab=VPP}
T {WL up in 2 ns at VPP 1.08 V} 430 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MNO l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l33 sig_type=std_logic lab=WL}
C {lab_pin.sym} 700 0 0 0 {name=l34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 740 30 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {L 0.6, swings 3.46 V} 790 -10 0 0 0.2 0.2 {}
