v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=pd}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=pdb}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=outp}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=outn}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=vcm}
T {outputs held at vcm in power-down, so the next stage samples no stale residue} -20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, a sleep is long} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MP1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -60 {lab=outp}
N 20 -60 180 -60 {lab=outp}
N 180 -60 180 -30 {lab=outp}
N 100 -60 100 -100 {lab=outp}
C {lab_pin.sym} 100 -100 0 0 {name=l1 lab=outp}
N 20 30 20 60 {lab=vcm}
N 20 60 180 60 {lab=vcm}
N 180 60 180 30 {lab=vcm}
N 100 60 100 100 {lab=vcm}
C {lab_pin.sym} 100 100 0 0 {name=l2 lab=vcm}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MP2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -30 420 -60 {lab=outn}
N 420 -60 580 -60 {lab=outn}
N 580 -60 580 -30 {lab=outn}
N 500 -60 500 -100 {lab=outn}
C {lab_pin.sym} 500 -100 0 0 {name=l7 lab=outn}
N 420 30 420 60 {lab=vcm}
N 420 60 580 60 {lab=vcm}
N 580 60 580 30 {lab=vcm}
N 500 60 500 100 {lab=vcm}
C {lab_pin.sym} 500 100 0 0 {name=l8 lab=vcm}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=pd}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l11 lab=pdb}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=vdd}
