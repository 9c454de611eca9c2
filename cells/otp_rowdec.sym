v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 0 100 380 {}
T {@symname} -60 385 0 0 0.3 0.3 {}
T {@name} -60 -25 0 0 0.3 0.3 {}
B 5 -122.5 17.5 -117.5 22.5 {name=A1 dir=in}
L 4 -120 20 -100 20 {}
T {A1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=A2 dir=in}
L 4 -120 40 -100 40 {}
T {A2} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=A3 dir=in}
L 4 -120 60 -100 60 {}
T {A3} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=A4 dir=in}
L 4 -120 80 -100 80 {}
T {A4} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=WLSEL dir=in}
L 4 -120 100 -100 100 {}
T {WLSEL} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ALLWL dir=in}
L 4 -120 120 -100 120 {}
T {ALLWL} -95 114 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=WLEN0 dir=out}
L 4 100 20 120 20 {}
T {WLEN0} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=WLEN1 dir=out}
L 4 100 40 120 40 {}
T {WLEN1} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=WLEN2 dir=out}
L 4 100 60 120 60 {}
T {WLEN2} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=WLEN3 dir=out}
L 4 100 80 120 80 {}
T {WLEN3} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=WLEN4 dir=out}
L 4 100 100 120 100 {}
T {WLEN4} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=WLEN5 dir=out}
L 4 100 120 120 120 {}
T {WLEN5} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=WLEN6 dir=out}
L 4 100 140 120 140 {}
T {WLEN6} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=WLEN7 dir=out}
L 4 100 160 120 160 {}
T {WLEN7} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=WLEN8 dir=out}
L 4 100 180 120 180 {}
T {WLEN8} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=WLEN9 dir=out}
L 4 100 200 120 200 {}
T {WLEN9} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=WLEN10 dir=out}
L 4 100 220 120 220 {}
T {WLEN10} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=WLEN11 dir=out}
L 4 100 240 120 240 {}
T {WLEN11} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=WLEN12 dir=out}
L 4 100 260 120 260 {}
T {WLEN12} 95 254 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=WLEN13 dir=out}
L 4 100 280 120 280 {}
T {WLEN13} 95 274 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=WLEN14 dir=out}
L 4 100 300 120 300 {}
T {WLEN14} 95 294 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=WLEN15 dir=out}
L 4 100 320 120 320 {}
T {WLEN15} 95 314 0 1 0.2 0.2 {}
B 5 117.5 337.5 122.5 342.5 {name=VDD dir=inout}
L 4 100 340 120 340 {}
T {VDD} 95 334 0 1 0.2 0.2 {}
B 5 117.5 357.5 122.5 362.5 {name=VSS dir=inout}
L 4 100 360 120 360 {}
T {VSS} 95 354 0 1 0.2 0.2 {}
