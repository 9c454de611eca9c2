v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 0 100 100 {}
T {@symname} -60 105 0 0 0.3 0.3 {}
T {@name} -60 -25 0 0 0.3 0.3 {}
B 5 -122.5 17.5 -117.5 22.5 {name=WLEN dir=in}
L 4 -120 20 -100 20 {}
T {WLEN} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=RDM_H dir=in}
L 4 -120 40 -100 40 {}
T {RDM_H} -95 34 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=WL dir=out}
L 4 100 20 120 20 {}
T {WL} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VDD dir=inout}
L 4 100 40 120 40 {}
T {VDD} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VPP dir=inout}
L 4 100 60 120 60 {}
T {VPP} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VSS dir=inout}
L 4 100 80 120 80 {}
T {VSS} 95 74 0 1 0.2 0.2 {}
