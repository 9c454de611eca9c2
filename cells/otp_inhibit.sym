v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -90 130 -90 {}
L 4 130 -90 130 90 {}
L 4 130 90 -130 90 {}
L 4 -130 90 -130 -90 {}
L 7 -150 -60 -130 -60 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=INHEN dir=in}
T {INHEN} -125 -66 0 0 0.2 0.2 {}
L 7 130 -60 150 -60 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VI dir=inout}
T {VI} 125 -66 0 1 0.2 0.2 {}
L 7 130 -20 150 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VDD dir=inout}
T {VDD} 125 -26 0 1 0.2 0.2 {}
L 7 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=VPPE dir=inout}
T {VPPE} 125 14 0 1 0.2 0.2 {}
L 7 130 60 150 60 {}
B 5 147.5 57.5 152.5 62.5 {name=VSS dir=inout}
T {VSS} 125 54 0 1 0.2 0.2 {}
T {@symname} -130 -120 0 0 0.3 0.3 {}
T {@name} -130 95 0 0 0.25 0.25 {}
