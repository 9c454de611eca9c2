v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 0 100 300 {}
T {@symname} -60 305 0 0 0.3 0.3 {}
T {@name} -60 -25 0 0 0.3 0.3 {}
B 5 -122.5 17.5 -117.5 22.5 {name=D0 dir=in}
L 4 -120 20 -100 20 {}
T {D0} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=D1 dir=in}
L 4 -120 40 -100 40 {}
T {D1} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SLHIB_H dir=in}
L 4 -120 60 -100 60 {}
T {SLHIB_H} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VISEL_H dir=in}
L 4 -120 80 -100 80 {}
T {VISEL_H} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=LVI_H dir=in}
L 4 -120 100 -100 100 {}
T {LVI_H} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=BLVI_H dir=in}
L 4 -120 120 -100 120 {}
T {BLVI_H} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=RDAB_H dir=in}
L 4 -120 140 -100 140 {}
T {RDAB_H} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=RDBB_H dir=in}
L 4 -120 160 -100 160 {}
T {RDBB_H} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=PDG dir=in}
L 4 -120 180 -100 180 {}
T {PDG} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=PDB dir=in}
L 4 -120 200 -100 200 {}
T {PDB} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=PDA dir=in}
L 4 -120 220 -100 220 {}
T {PDA} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=PDSEL dir=in}
L 4 -120 240 -100 240 {}
T {PDSEL} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=SINKEN dir=in}
L 4 -120 260 -100 260 {}
T {SINKEN} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=BLHOLD dir=in}
L 4 -120 280 -100 280 {}
T {BLHOLD} -95 274 0 0 0.2 0.2 {}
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
B 5 117.5 97.5 122.5 102.5 {name=VDD dir=inout}
L 4 100 100 120 100 {}
T {VDD} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=VPP dir=inout}
L 4 100 120 120 120 {}
T {VPP} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=VI dir=inout}
L 4 100 140 120 140 {}
T {VI} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=VSS dir=inout}
L 4 100 160 120 160 {}
T {VSS} 95 154 0 1 0.2 0.2 {}
