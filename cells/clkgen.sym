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
L 4 60 -130 80 -130 {}
L 4 60 -110 80 -110 {}
L 4 60 -90 80 -90 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 60 70 80 70 {}
L 4 60 90 80 90 {}
L 4 60 110 80 110 {}
L 4 60 130 80 130 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=vdd dir=inout}
B 5 -82.5 -112.5 -77.5 -107.5 {name=vss dir=inout}
B 5 -82.5 -92.5 -77.5 -87.5 {name=ph1 dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=ph2 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=pd dir=in}
B 5 77.5 -132.5 82.5 -127.5 {name=pdb dir=out}
B 5 77.5 -112.5 82.5 -107.5 {name=p1 dir=out}
B 5 77.5 -92.5 82.5 -87.5 {name=p1b dir=out}
B 5 77.5 -72.5 82.5 -67.5 {name=p1a dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=p1ab dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=p1d dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=p1db dir=out}
B 5 77.5 7.5 82.5 12.5 {name=p2 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=p2b dir=out}
B 5 77.5 47.5 82.5 52.5 {name=p2d dir=out}
B 5 77.5 67.5 82.5 72.5 {name=p2db dir=out}
B 5 77.5 87.5 82.5 92.5 {name=cmp dir=out}
B 5 77.5 107.5 82.5 112.5 {name=init dir=out}
B 5 77.5 127.5 82.5 132.5 {name=initb dir=out}
T {vdd} -55 -135 0 0 0.15 0.15 {}
T {vss} -55 -115 0 0 0.15 0.15 {}
T {ph1} -55 -95 0 0 0.15 0.15 {}
T {ph2} -55 -75 0 0 0.15 0.15 {}
T {pd} -55 -55 0 0 0.15 0.15 {}
T {pdb} 55 -135 0 1 0.15 0.15 {}
T {p1} 55 -115 0 1 0.15 0.15 {}
T {p1b} 55 -95 0 1 0.15 0.15 {}
T {p1a} 55 -75 0 1 0.15 0.15 {}
T {p1ab} 55 -55 0 1 0.15 0.15 {}
T {p1d} 55 -35 0 1 0.15 0.15 {}
T {p1db} 55 -15 0 1 0.15 0.15 {}
T {p2} 55 5 0 1 0.15 0.15 {}
T {p2b} 55 25 0 1 0.15 0.15 {}
T {p2d} 55 45 0 1 0.15 0.15 {}
T {p2db} 55 65 0 1 0.15 0.15 {}
T {cmp} 55 85 0 1 0.15 0.15 {}
T {init} 55 105 0 1 0.15 0.15 {}
T {initb} 55 125 0 1 0.15 0.15 {}
T {@name} -60 -165 0 0 0.2 0.2 {}
T {@symname} -60 155 0 0 0.2 0.2 {}
