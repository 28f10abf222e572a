v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 80 -70 60 -70 {}
L 4 80 -50 60 -50 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 80 -30 60 -30 {}
L 4 80 -10 60 -10 {}
L 4 80 10 60 10 {}
L 4 80 30 60 30 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vdd dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
B 5 77.5 -72.5 82.5 -67.5 {name=outp dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=outn dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=cmc dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ibias dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=pd dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=pdb dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=cmd dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=cmdin dir=in}
B 5 77.5 7.5 82.5 12.5 {name=p1 dir=in}
B 5 77.5 27.5 82.5 32.5 {name=p1b dir=in}
T {vdd} -55 -75 0 0 0.15 0.15 {}
T {vss} -55 -55 0 0 0.15 0.15 {}
T {inp} -55 -35 0 0 0.15 0.15 {}
T {inn} -55 -15 0 0 0.15 0.15 {}
T {outp} 55 -75 0 1 0.15 0.15 {}
T {outn} 55 -55 0 1 0.15 0.15 {}
T {cmc} -55 5 0 0 0.15 0.15 {}
T {ibias} -55 25 0 0 0.15 0.15 {}
T {pd} -55 45 0 0 0.15 0.15 {}
T {pdb} -55 65 0 0 0.15 0.15 {}
T {cmd} 55 -35 0 1 0.15 0.15 {}
T {cmdin} 55 -15 0 1 0.15 0.15 {}
T {p1} 55 5 0 1 0.15 0.15 {}
T {p1b} 55 25 0 1 0.15 0.15 {}
T {@name} -60 -105 0 0 0.2 0.2 {}
T {@symname} -60 95 0 0 0.2 0.2 {}
