v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 0 100 260 {}
T {@symname} -60 265 0 0 0.3 0.3 {}
T {@name} -60 -25 0 0 0.3 0.3 {}
B 5 -122.5 17.5 -117.5 22.5 {name=RDA dir=in}
L 4 -120 20 -100 20 {}
T {RDA} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=RDB dir=in}
L 4 -120 40 -100 40 {}
T {RDB} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IDLB dir=in}
L 4 -120 60 -100 60 {}
T {IDLB} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=LVI dir=in}
L 4 -120 80 -100 80 {}
T {LVI} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=SLHI dir=in}
L 4 -120 100 -100 100 {}
T {SLHI} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=SLX dir=in}
L 4 -120 120 -100 120 {}
T {SLX} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=SINK dir=in}
L 4 -120 140 -100 140 {}
T {SINK} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=BLFLT dir=in}
L 4 -120 160 -100 160 {}
T {BLFLT} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=BLPRE dir=in}
L 4 -120 180 -100 180 {}
T {BLPRE} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=D0 dir=in}
L 4 -120 200 -100 200 {}
T {D0} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=D1 dir=in}
L 4 -120 220 -100 220 {}
T {D1} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=RDM_H dir=in}
L 4 -120 240 -100 240 {}
T {RDM_H} -95 234 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=SLG dir=out}
L 4 100 20 120 20 {}
T {SLG} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=SLB dir=out}
L 4 100 40 120 40 {}
T {SLB} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=SLA dir=out}
L 4 100 60 120 60 {}
T {SLA} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=BL dir=inout}
L 4 100 80 120 80 {}
T {BL} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=BLPREB_H dir=out}
L 4 100 100 120 100 {}
T {BLPREB_H} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=VDD dir=inout}
L 4 100 120 120 120 {}
T {VDD} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=VPP dir=inout}
L 4 100 140 120 140 {}
T {VPP} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=VI dir=inout}
L 4 100 160 120 160 {}
T {VI} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=VSS dir=inout}
L 4 100 180 120 180 {}
T {VSS} 95 174 0 1 0.2 0.2 {}
