v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -130 130 -130 {}
L 4 130 -130 130 130 {}
L 4 130 130 -130 130 {}
L 4 -130 130 -130 -130 {}
L 7 -150 -100 -130 -100 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=PGMEN dir=in}
T {PGMEN} -125 -106 0 0 0.2 0.2 {}
L 7 -150 -60 -130 -60 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=RSTB dir=in}
T {RSTB} -125 -66 0 0 0.2 0.2 {}
L 7 130 -100 150 -100 {}
B 5 147.5 -102.5 152.5 -97.5 {name=VPP dir=inout}
T {VPP} 125 -106 0 1 0.2 0.2 {}
L 7 130 -60 150 -60 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VPP_LO dir=out}
T {VPP_LO} 125 -66 0 1 0.2 0.2 {}
L 7 130 -20 150 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VPP_HI dir=out}
T {VPP_HI} 125 -26 0 1 0.2 0.2 {}
L 7 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=RDM_H dir=out}
T {RDM_H} 125 -6 0 1 0.2 0.2 {}
L 7 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=VDD dir=inout}
T {VDD} 125 14 0 1 0.2 0.2 {}
L 7 130 60 150 60 {}
B 5 147.5 57.5 152.5 62.5 {name=VPPE dir=inout}
T {VPPE} 125 54 0 1 0.2 0.2 {}
L 7 130 100 150 100 {}
B 5 147.5 97.5 152.5 102.5 {name=VSS dir=inout}
T {VSS} 125 94 0 1 0.2 0.2 {}
T {@symname} -130 -160 0 0 0.3 0.3 {}
T {@name} -130 135 0 0 0.25 0.25 {}
