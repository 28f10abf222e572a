v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 40 -70 40 70 {}
L 4 40 70 -40 70 {}
L 4 -40 70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 -60 50 -40 50 {}
L 4 40 -50 60 -50 {}
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 40 30 60 30 {}
L 4 40 50 60 50 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=vdd dir=inout}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vss dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vrefp dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=vrefn dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=pd dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=pdb dir=in}
B 5 57.5 -52.5 62.5 -47.5 {name=t3 dir=out}
B 5 57.5 -32.5 62.5 -27.5 {name=t5 dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=t7 dir=out}
B 5 57.5 7.5 62.5 12.5 {name=t9 dir=out}
B 5 57.5 27.5 62.5 32.5 {name=t11 dir=out}
B 5 57.5 47.5 62.5 52.5 {name=t13 dir=out}
T {vdd} -35 -55 0 0 0.15 0.15 {}
T {vss} -35 -35 0 0 0.15 0.15 {}
T {vrefp} -35 -15 0 0 0.15 0.15 {}
T {vrefn} -35 5 0 0 0.15 0.15 {}
T {pd} -35 25 0 0 0.15 0.15 {}
T {pdb} -35 45 0 0 0.15 0.15 {}
T {t3} 35 -55 0 1 0.15 0.15 {}
T {t5} 35 -35 0 1 0.15 0.15 {}
T {t7} 35 -15 0 1 0.15 0.15 {}
T {t9} 35 5 0 1 0.15 0.15 {}
T {t11} 35 25 0 1 0.15 0.15 {}
T {t13} 35 45 0 1 0.15 0.15 {}
T {@name} -40 -85 0 0 0.2 0.2 {}
T {@symname} -40 75 0 0 0.2 0.2 {}
