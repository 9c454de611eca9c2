v {xschem version=3.4.8RC file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -260 -200 0 0 {name=p1 lab=WL}
C {iopin.sym} -260 -170 0 0 {name=p2 lab=BL}
C {ipin.sym} -260 -140 0 0 {name=p3 lab=SLG}
C {ipin.sym} -260 -110 0 0 {name=p4 lab=SLB}
C {ipin.sym} -260 -80 0 0 {name=p5 lab=SLA}
C {iopin.sym} -260 -50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MACC
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=node}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=BL}
T {2u for 8 uA at sf_cold, 0.6u holds VPPE off} -80 62 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 1 {name=l0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MFG
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 1 {name=l9 sig_type=std_logic lab=node}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=SLG}
C {lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=node}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=node}
T {gate area returns the S1 kick at S3} 220 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MFB
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 30 0 1 {name=l13 sig_type=std_logic lab=node}
C {lab_pin.sym} 540 0 0 0 {name=l14 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 580 -30 0 1 {name=l15 sig_type=std_logic lab=node}
C {lab_pin.sym} 580 0 0 1 {name=l16 sig_type=std_logic lab=node}
T {gate area returns the S1 kick at S3} 480 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=MFA
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 30 0 1 {name=l17 sig_type=std_logic lab=node}
C {lab_pin.sym} 800 0 0 0 {name=l18 sig_type=std_logic lab=SLA}
C {lab_pin.sym} 840 -30 0 1 {name=l19 sig_type=std_logic lab=node}
C {lab_pin.sym} 840 0 0 1 {name=l20 sig_type=std_logic lab=node}
T {gate area returns the S1 kick at S3} 740 62 0 0 0.2 0.2 {}
T {Source, drain and well of each fuse are the cell node, in an n-well of its own.} 230 -130 0 0 0.25 0.25 {}
T {Body on VSS, the substrate of the drawn column} -100 110 0 0 0.2 0.2 {}
