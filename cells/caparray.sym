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
L 4 80 -20 80 340 {}
L 4 80 340 -80 340 {}
L 4 -80 340 -80 -20 {}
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
L 4 -100 200 -80 200 {}
L 4 -100 220 -80 220 {}
L 4 -100 240 -80 240 {}
L 4 -100 260 -80 260 {}
L 4 -100 280 -80 280 {}
L 4 -100 300 -80 300 {}
L 4 -100 320 -80 320 {}
L 4 100 80 80 80 {}
L 4 100 100 80 100 {}
L 4 100 120 80 120 {}
L 4 100 140 80 140 {}
L 4 100 160 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=sump dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=sumn dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=outp dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=outn dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vrefn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=bcfp dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=bcfn dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=bp1 dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=bp2 dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=bp3 dir=inout}
B 5 -102.5 157.5 -97.5 162.5 {name=bp4 dir=inout}
B 5 -102.5 177.5 -97.5 182.5 {name=bp5 dir=inout}
B 5 -102.5 197.5 -97.5 202.5 {name=bp6 dir=inout}
B 5 -102.5 217.5 -97.5 222.5 {name=bn1 dir=inout}
B 5 -102.5 237.5 -97.5 242.5 {name=bn2 dir=inout}
B 5 -102.5 257.5 -97.5 262.5 {name=bn3 dir=inout}
B 5 -102.5 277.5 -97.5 282.5 {name=bn4 dir=inout}
B 5 -102.5 297.5 -97.5 302.5 {name=bn5 dir=inout}
B 5 -102.5 317.5 -97.5 322.5 {name=bn6 dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=p1 dir=in}
B 5 97.5 97.5 102.5 102.5 {name=p1b dir=in}
B 5 97.5 117.5 102.5 122.5 {name=p1a dir=in}
B 5 97.5 137.5 102.5 142.5 {name=p2d dir=in}
B 5 97.5 157.5 102.5 162.5 {name=p2db dir=in}
T {vdd} -75 -5 0 0 0.15 0.15 {}
T {vss} -75 15 0 0 0.15 0.15 {}
T {sump} 75 -5 0 1 0.15 0.15 {}
T {sumn} 75 15 0 1 0.15 0.15 {}
T {outp} 75 35 0 1 0.15 0.15 {}
T {outn} 75 55 0 1 0.15 0.15 {}
T {vrefn} -75 35 0 0 0.15 0.15 {}
T {bcfp} -75 55 0 0 0.15 0.15 {}
T {bcfn} -75 75 0 0 0.15 0.15 {}
T {bp1} -75 95 0 0 0.15 0.15 {}
T {bp2} -75 115 0 0 0.15 0.15 {}
T {bp3} -75 135 0 0 0.15 0.15 {}
T {bp4} -75 155 0 0 0.15 0.15 {}
T {bp5} -75 175 0 0 0.15 0.15 {}
T {bp6} -75 195 0 0 0.15 0.15 {}
T {bn1} -75 215 0 0 0.15 0.15 {}
T {bn2} -75 235 0 0 0.15 0.15 {}
T {bn3} -75 255 0 0 0.15 0.15 {}
T {bn4} -75 275 0 0 0.15 0.15 {}
T {bn5} -75 295 0 0 0.15 0.15 {}
T {bn6} -75 315 0 0 0.15 0.15 {}
T {p1} 75 75 0 1 0.15 0.15 {}
T {p1b} 75 95 0 1 0.15 0.15 {}
T {p1a} 75 115 0 1 0.15 0.15 {}
T {p2d} 75 135 0 1 0.15 0.15 {}
T {p2db} 75 155 0 1 0.15 0.15 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
T {@symname} -80 345 0 0 0.2 0.2 {}
