v {xschem version=3.4.8RC file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 70 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=WL dir=in}
T {WL} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=BL dir=inout}
T {BL} -55 24 0 0 0.2 0.2 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=SLG dir=in}
T {SLG} 55 4 0 1 0.2 0.2 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=SLB dir=in}
T {SLB} 55 24 0 1 0.2 0.2 {}
L 4 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=SLA dir=in}
T {SLA} 55 44 0 1 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
T {VSS} -55 44 0 0 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.3 0.3 {}
T {@name} -40 75 0 0 0.2 0.2 {}
