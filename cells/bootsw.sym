v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vdd dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vss dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vin dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=p1d dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=p1db dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pd dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=bcf dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=b1 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=b2 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=b3 dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=b4 dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=b5 dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=b6 dir=inout}
T {vdd} -55 -125 0 0 0.15 0.15 {}
T {vss} -55 -105 0 0 0.15 0.15 {}
T {vin} -55 -85 0 0 0.15 0.15 {}
T {p1d} -55 -65 0 0 0.15 0.15 {}
T {p1db} -55 -45 0 0 0.15 0.15 {}
T {pd} -55 -25 0 0 0.15 0.15 {}
T {bcf} -55 -5 0 0 0.15 0.15 {}
T {b1} -55 15 0 0 0.15 0.15 {}
T {b2} -55 35 0 0 0.15 0.15 {}
T {b3} -55 55 0 0 0.15 0.15 {}
T {b4} -55 75 0 0 0.15 0.15 {}
T {b5} -55 95 0 0 0.15 0.15 {}
T {b6} -55 115 0 0 0.15 0.15 {}
T {@name} -60 -155 0 0 0.2 0.2 {}
T {@symname} -60 145 0 0 0.2 0.2 {}
