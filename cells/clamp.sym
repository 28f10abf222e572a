v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
T {vdd} -55 -35 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
T {vss} -55 -15 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pd dir=in}
T {pd} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=init dir=in}
T {init} -55 25 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=inout}
T {outp} 55 -35 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=outn dir=inout}
T {outn} 55 -15 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vcm dir=inout}
T {vcm} 55 5 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=cmc dir=inout}
T {cmc} 55 25 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=hold dir=out}
T {hold} 55 45 0 1 0.15 0.15 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=holdb dir=out}
T {holdb} 55 65 0 1 0.15 0.15 {}
T {@name} -60 -65 0 0 0.2 0.2 {}
T {@symname} -60 95 0 0 0.2 0.2 {}
