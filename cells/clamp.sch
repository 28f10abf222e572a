v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=pd}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=init}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=outp}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=outn}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vcm}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=cmc}
C {opin.sym} -600 -240 0 0 {name=p9 lab=hold}
C {opin.sym} -600 -220 0 0 {name=p10 lab=holdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MHPa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold latch, set in power-down} 40 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=init}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MHPb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -370 20 -330 {lab=mh_mid}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=holdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MHNa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -200 0 0 {name=MHNb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -270 20 -230 {lab=hold}
N 20 -250 140 -250 {lab=hold}
N 140 -250 140 -230 {lab=hold}
N 20 -170 20 -140 {lab=vss}
N 20 -140 140 -140 {lab=vss}
N 140 -140 140 -170 {lab=vss}
C {lab_pin.sym} 80 -140 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 140 -200 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=init}
C {lab_pin.sym} 100 -200 0 0 {name=l10 lab=holdb}
C {lab_pin.sym} 80 -250 0 0 {name=l11 lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MKPa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cleared by the init phase} 440 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -430 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 420 -400 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MKPb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -370 420 -330 {lab=mk_mid}
C {lab_pin.sym} 420 -300 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l16 lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MKNa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=MKNb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -270 420 -230 {lab=holdb}
N 420 -250 540 -250 {lab=holdb}
N 540 -250 540 -230 {lab=holdb}
N 420 -170 420 -140 {lab=vss}
N 420 -140 540 -140 {lab=vss}
N 540 -140 540 -170 {lab=vss}
C {lab_pin.sym} 480 -140 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 540 -200 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l20 lab=pd}
C {lab_pin.sym} 500 -200 0 0 {name=l21 lab=hold}
C {lab_pin.sym} 480 -250 0 0 {name=l22 lab=holdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MPN l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, a sleep is long} 40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=MPP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 170 20 140 {lab=outp}
N 20 140 180 140 {lab=outp}
N 180 140 180 170 {lab=outp}
N 100 140 100 100 {lab=outp}
C {lab_pin.sym} 100 100 0 0 {name=l23 lab=outp}
N 20 230 20 260 {lab=vcm}
N 20 260 180 260 {lab=vcm}
N 180 260 180 230 {lab=vcm}
N 100 260 100 300 {lab=vcm}
C {lab_pin.sym} 100 300 0 0 {name=l24 lab=vcm}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=hold}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 140 200 0 0 {name=l27 lab=holdb}
C {lab_pin.sym} 180 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNN l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=MNP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 170 420 140 {lab=outn}
N 420 140 580 140 {lab=outn}
N 580 140 580 170 {lab=outn}
N 500 140 500 100 {lab=outn}
C {lab_pin.sym} 500 100 0 0 {name=l29 lab=outn}
N 420 230 420 260 {lab=vcm}
N 420 260 580 260 {lab=vcm}
N 580 260 580 230 {lab=vcm}
N 500 260 500 300 {lab=vcm}
C {lab_pin.sym} 500 300 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} 380 200 0 0 {name=l31 lab=hold}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l33 lab=holdb}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=vdd}
T {outputs held at vcm from power-down until the init phase, so the next stage never samples a stage without clocks} -20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmc to ground, or the output sinks pull the clamped outputs from vcm} 840 120 0 0 0.2 0.2 {}
T {hold also keeps the amplifier and the cmfb replica powered down until init, or once the bias is up the output pmos overpower these small switches} -20 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 0 {name=l90 lab=cmc}
C {lab_pin.sym} 780 200 0 0 {name=l91 lab=hold}
C {lab_pin.sym} 820 230 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l93 lab=vss}
