v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 40 -80 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -80 {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -60 60 -40 60 {}
L 4 40 -60 60 -60 {}
L 4 40 -40 60 -40 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vdd dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=inn dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=refp dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=refn dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=clk dir=in}
B 5 57.5 -62.5 62.5 -57.5 {name=outp dir=out}
B 5 57.5 -42.5 62.5 -37.5 {name=outn dir=out}
T {vdd} -35 -65 0 0 0.15 0.15 {}
T {vss} -35 -45 0 0 0.15 0.15 {}
T {inp} -35 -25 0 0 0.15 0.15 {}
T {inn} -35 -5 0 0 0.15 0.15 {}
T {refp} -35 15 0 0 0.15 0.15 {}
T {refn} -35 35 0 0 0.15 0.15 {}
T {clk} -35 55 0 0 0.15 0.15 {}
T {outp} 35 -65 0 1 0.15 0.15 {}
T {outn} 35 -45 0 1 0.15 0.15 {}
T {@name} -40 -95 0 0 0.2 0.2 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
