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
L 4 80 -20 80 480 {}
L 4 80 480 -80 480 {}
L 4 -80 480 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
T {vdd} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
T {vss} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=sump dir=inout}
T {sump} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sumn dir=inout}
T {sumn} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=otap dir=out}
T {otap} -75 75 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=otan dir=out}
T {otan} -75 95 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=outp dir=inout}
T {outp} -75 115 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=outn dir=inout}
T {outn} -75 135 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=cmc dir=inout}
T {cmc} -75 155 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=yp dir=inout}
T {yp} -75 175 0 0 0.15 0.15 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=yn dir=inout}
T {yn} -75 195 0 0 0.15 0.15 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=vrefn dir=in}
T {vrefn} -75 215 0 0 0.15 0.15 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=vcm dir=in}
T {vcm} -75 235 0 0 0.15 0.15 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=bcfp dir=inout}
T {bcfp} -75 255 0 0 0.15 0.15 {}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=bcfn dir=inout}
T {bcfn} -75 275 0 0 0.15 0.15 {}
L 4 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=bp1 dir=inout}
T {bp1} -75 295 0 0 0.15 0.15 {}
L 4 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=bp2 dir=inout}
T {bp2} -75 315 0 0 0.15 0.15 {}
L 4 -100 340 -80 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=bp3 dir=inout}
T {bp3} -75 335 0 0 0.15 0.15 {}
L 4 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=bp4 dir=inout}
T {bp4} -75 355 0 0 0.15 0.15 {}
L 4 -100 380 -80 380 {}
B 5 -102.5 377.5 -97.5 382.5 {name=bp5 dir=inout}
T {bp5} -75 375 0 0 0.15 0.15 {}
L 4 -100 400 -80 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=bp6 dir=inout}
T {bp6} -75 395 0 0 0.15 0.15 {}
L 4 -100 420 -80 420 {}
B 5 -102.5 417.5 -97.5 422.5 {name=bn1 dir=inout}
T {bn1} -75 415 0 0 0.15 0.15 {}
L 4 -100 440 -80 440 {}
B 5 -102.5 437.5 -97.5 442.5 {name=bn2 dir=inout}
T {bn2} -75 435 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=bn3 dir=inout}
T {bn3} 75 -5 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=bn4 dir=inout}
T {bn4} 75 15 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=bn5 dir=inout}
T {bn5} 75 35 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=bn6 dir=inout}
T {bn6} 75 55 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=p1 dir=in}
T {p1} 75 75 0 1 0.15 0.15 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=p1b dir=in}
T {p1b} 75 95 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=p1a dir=in}
T {p1a} 75 115 0 1 0.15 0.15 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=p2d dir=in}
T {p2d} 75 135 0 1 0.15 0.15 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=p2db dir=in}
T {p2db} 75 155 0 1 0.15 0.15 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=init dir=in}
T {init} 75 175 0 1 0.15 0.15 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=initb dir=in}
T {initb} 75 195 0 1 0.15 0.15 {}
L 4 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=trim0 dir=in}
T {trim0} 75 215 0 1 0.15 0.15 {}
L 4 100 240 80 240 {}
B 5 97.5 237.5 102.5 242.5 {name=trim1 dir=in}
T {trim1} 75 235 0 1 0.15 0.15 {}
L 4 100 260 80 260 {}
B 5 97.5 257.5 102.5 262.5 {name=trim2 dir=in}
T {trim2} 75 255 0 1 0.15 0.15 {}
L 4 100 280 80 280 {}
B 5 97.5 277.5 102.5 282.5 {name=trim3 dir=in}
T {trim3} 75 275 0 1 0.15 0.15 {}
L 4 100 300 80 300 {}
B 5 97.5 297.5 102.5 302.5 {name=trim4 dir=in}
T {trim4} 75 295 0 1 0.15 0.15 {}
L 4 100 320 80 320 {}
B 5 97.5 317.5 102.5 322.5 {name=ibota dir=inout}
T {ibota} 75 315 0 1 0.15 0.15 {}
L 4 100 340 80 340 {}
B 5 97.5 337.5 102.5 342.5 {name=ibcmfb dir=inout}
T {ibcmfb} 75 335 0 1 0.15 0.15 {}
L 4 100 360 80 360 {}
B 5 97.5 357.5 102.5 362.5 {name=pd dir=in}
T {pd} 75 355 0 1 0.15 0.15 {}
L 4 100 380 80 380 {}
B 5 97.5 377.5 102.5 382.5 {name=pdb dir=in}
T {pdb} 75 375 0 1 0.15 0.15 {}
L 4 100 400 80 400 {}
B 5 97.5 397.5 102.5 402.5 {name=cmd dir=out}
T {cmd} 75 395 0 1 0.15 0.15 {}
L 4 100 420 80 420 {}
B 5 97.5 417.5 102.5 422.5 {name=cmdin dir=in}
T {cmdin} 75 415 0 1 0.15 0.15 {}
T {@name} -80 -35 0 0 0.2 0.2 {}
T {@symname} -80 485 0 0 0.2 0.2 {}
