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
B 4 -60 -10 60 430 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=WL0 dir=in}
T {WL0} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=WL1 dir=in}
T {WL1} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=WL2 dir=in}
T {WL2} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=WL3 dir=in}
T {WL3} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=WL4 dir=in}
T {WL4} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=WL5 dir=in}
T {WL5} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=WL6 dir=in}
T {WL6} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=WL7 dir=in}
T {WL7} -55 144 0 0 0.2 0.2 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=WL8 dir=in}
T {WL8} -55 164 0 0 0.2 0.2 {}
L 4 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=WL9 dir=in}
T {WL9} -55 184 0 0 0.2 0.2 {}
L 4 -80 210 -60 210 {}
B 5 -82.5 207.5 -77.5 212.5 {name=WL10 dir=in}
T {WL10} -55 204 0 0 0.2 0.2 {}
L 4 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=WL11 dir=in}
T {WL11} -55 224 0 0 0.2 0.2 {}
L 4 -80 250 -60 250 {}
B 5 -82.5 247.5 -77.5 252.5 {name=WL12 dir=in}
T {WL12} -55 244 0 0 0.2 0.2 {}
L 4 -80 270 -60 270 {}
B 5 -82.5 267.5 -77.5 272.5 {name=WL13 dir=in}
T {WL13} -55 264 0 0 0.2 0.2 {}
L 4 -80 290 -60 290 {}
B 5 -82.5 287.5 -77.5 292.5 {name=WL14 dir=in}
T {WL14} -55 284 0 0 0.2 0.2 {}
L 4 -80 310 -60 310 {}
B 5 -82.5 307.5 -77.5 312.5 {name=WL15 dir=in}
T {WL15} -55 304 0 0 0.2 0.2 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=BL dir=inout}
T {BL} 55 4 0 1 0.2 0.2 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=SLG dir=inout}
T {SLG} 55 24 0 1 0.2 0.2 {}
L 4 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=SLB dir=inout}
T {SLB} 55 44 0 1 0.2 0.2 {}
L 4 80 70 60 70 {}
B 5 77.5 67.5 82.5 72.5 {name=SLA dir=inout}
T {SLA} 55 64 0 1 0.2 0.2 {}
L 4 -80 330 -60 330 {}
B 5 -82.5 327.5 -77.5 332.5 {name=BLPREB_H dir=in}
T {BLPREB_H} -55 324 0 0 0.2 0.2 {}
L 4 -80 350 -60 350 {}
B 5 -82.5 347.5 -77.5 352.5 {name=ISO dir=in}
T {ISO} -55 344 0 0 0.2 0.2 {}
L 4 -80 370 -60 370 {}
B 5 -82.5 367.5 -77.5 372.5 {name=DLPREB dir=in}
T {DLPREB} -55 364 0 0 0.2 0.2 {}
L 4 -80 390 -60 390 {}
B 5 -82.5 387.5 -77.5 392.5 {name=LOADB dir=in}
T {LOADB} -55 384 0 0 0.2 0.2 {}
L 4 -80 410 -60 410 {}
B 5 -82.5 407.5 -77.5 412.5 {name=SAENB dir=in}
T {SAENB} -55 404 0 0 0.2 0.2 {}
L 4 80 90 60 90 {}
B 5 77.5 87.5 82.5 92.5 {name=DOUT dir=out}
T {DOUT} 55 84 0 1 0.2 0.2 {}
L 4 80 110 60 110 {}
B 5 77.5 107.5 82.5 112.5 {name=VDD dir=inout}
T {VDD} 55 104 0 1 0.2 0.2 {}
L 4 80 130 60 130 {}
B 5 77.5 127.5 82.5 132.5 {name=VPP dir=inout}
T {VPP} 55 124 0 1 0.2 0.2 {}
L 4 80 150 60 150 {}
B 5 77.5 147.5 82.5 152.5 {name=VSS dir=inout}
T {VSS} 55 144 0 1 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.3 0.3 {}
T {@name} -40 435 0 0 0.2 0.2 {}
