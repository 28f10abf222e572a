v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -150 60 -150 {}
L 4 60 -150 60 150 {}
L 4 60 150 -60 150 {}
L 4 -60 150 -60 -150 {}
L 4 -80 -130 -60 -130 {}
L 4 -80 -110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 80 -130 60 -130 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 -80 110 -60 110 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=vdd dir=inout}
B 5 -82.5 -112.5 -77.5 -107.5 {name=vss dir=inout}
B 5 -82.5 -92.5 -77.5 -87.5 {name=outp dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=outn dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vcm dir=in}
B 5 77.5 -132.5 82.5 -127.5 {name=cmc dir=out}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ph1 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ph1b dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=ph2 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ph2b dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=init dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=initb dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=ibias dir=inout}
B 5 -82.5 107.5 -77.5 112.5 {name=pd dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=pdb dir=in}
T {vdd} -55 -135 0 0 0.15 0.15 {}
T {vss} -55 -115 0 0 0.15 0.15 {}
T {outp} -55 -95 0 0 0.15 0.15 {}
T {outn} -55 -75 0 0 0.15 0.15 {}
T {vcm} -55 -55 0 0 0.15 0.15 {}
T {cmc} 55 -135 0 1 0.15 0.15 {}
T {ph1} -55 -35 0 0 0.15 0.15 {}
T {ph1b} -55 -15 0 0 0.15 0.15 {}
T {ph2} -55 5 0 0 0.15 0.15 {}
T {ph2b} -55 25 0 0 0.15 0.15 {}
T {init} -55 45 0 0 0.15 0.15 {}
T {initb} -55 65 0 0 0.15 0.15 {}
T {ibias} -55 85 0 0 0.15 0.15 {}
T {pd} -55 105 0 0 0.15 0.15 {}
T {pdb} -55 125 0 0 0.15 0.15 {}
T {@name} -60 -165 0 0 0.2 0.2 {}
T {@symname} -60 155 0 0 0.2 0.2 {}
