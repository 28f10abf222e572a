v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 100 60 80 60 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 100 80 80 80 {}
L 4 100 100 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=in}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=in}
B 5 97.5 37.5 102.5 42.5 {name=sump dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=sumn dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vcm dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=p1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=p1b dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=trim0 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=trim1 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=trim2 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=trim3 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=trim4 dir=in}
B 5 97.5 77.5 102.5 82.5 {name=yp dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=yn dir=inout}
T {vdd} -75 -5 0 0 0.15 0.15 {}
T {vss} -75 15 0 0 0.15 0.15 {}
T {outp} 75 -5 0 1 0.15 0.15 {}
T {outn} 75 15 0 1 0.15 0.15 {}
T {sump} 75 35 0 1 0.15 0.15 {}
T {sumn} 75 55 0 1 0.15 0.15 {}
T {vcm} -75 35 0 0 0.15 0.15 {}
T {p1} -75 55 0 0 0.15 0.15 {}
T {p1b} -75 75 0 0 0.15 0.15 {}
T {trim0} -75 95 0 0 0.15 0.15 {}
T {trim1} -75 115 0 0 0.15 0.15 {}
T {trim2} -75 135 0 0 0.15 0.15 {}
T {trim3} -75 155 0 0 0.15 0.15 {}
T {trim4} -75 175 0 0 0.15 0.15 {}
T {yp} 75 75 0 1 0.15 0.15 {}
T {yn} 75 95 0 1 0.15 0.15 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
T {@symname} -80 205 0 0 0.2 0.2 {}
