v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -120 40 -120 {}
L 4 40 -120 40 120 {}
L 4 40 120 -40 120 {}
L 4 -40 120 -40 -120 {}
L 4 -60 -100 -40 -100 {}
L 4 -60 -80 -40 -80 {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -60 60 -40 60 {}
L 4 -60 80 -40 80 {}
L 4 -60 100 -40 100 {}
L 4 40 -100 60 -100 {}
L 4 40 -80 60 -80 {}
L 4 40 -60 60 -60 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vdd dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vss dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=set dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=reset dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=test dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=force dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=p1 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=p2d dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=p2db dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=vrefp dir=inout}
B 5 -62.5 97.5 -57.5 102.5 {name=vrefn dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=botp dir=inout}
B 5 57.5 -82.5 62.5 -77.5 {name=botn dir=inout}
B 5 57.5 -62.5 62.5 -57.5 {name=d dir=out}
T {vdd} -35 -105 0 0 0.15 0.15 {}
T {vss} -35 -85 0 0 0.15 0.15 {}
T {set} -35 -65 0 0 0.15 0.15 {}
T {reset} -35 -45 0 0 0.15 0.15 {}
T {test} -35 -25 0 0 0.15 0.15 {}
T {force} -35 -5 0 0 0.15 0.15 {}
T {p1} -35 15 0 0 0.15 0.15 {}
T {p2d} -35 35 0 0 0.15 0.15 {}
T {p2db} -35 55 0 0 0.15 0.15 {}
T {vrefp} -35 75 0 0 0.15 0.15 {}
T {vrefn} -35 95 0 0 0.15 0.15 {}
T {botp} 35 -105 0 1 0.15 0.15 {}
T {botn} 35 -85 0 1 0.15 0.15 {}
T {d} 35 -65 0 1 0.15 0.15 {}
T {@name} -40 -135 0 0 0.2 0.2 {}
T {@symname} -40 125 0 0 0.2 0.2 {}
