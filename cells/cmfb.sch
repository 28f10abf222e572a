v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 -300 0 0 {name=p6 lab=cmc}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=ph1}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=ph1b}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=ph2}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=ph2b}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=init}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=initb}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=ibias}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=pd}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MR0 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {10 uA diode, as in ota} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MR1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {10 uA into replica} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vrep}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MR2 l=0.8u w=1.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output sink at its current density} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vrep}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vrep}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd: mirror gate to vdd} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd: replica to vss} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vrep}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CS1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
T {50 fF sense} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=cmc}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CS2 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
T {50 fF sense} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 190 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 0 250 0 0 {name=l24 lab=cmc}
C {sg13g2_pr/cap_cmim.sym} 260 220 0 0 {name=CR1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
T {50 fF refresh} 300 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 190 0 0 {name=l25 lab=ap}
C {lab_pin.sym} 260 250 0 0 {name=l26 lab=crb}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=CR2 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
T {50 fF refresh} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 190 0 0 {name=l27 lab=an}
C {lab_pin.sym} 520 250 0 0 {name=l28 lab=crb}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MS0 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tg at 0.6 V, L 0.3u} 820 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 190 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 760 220 0 0 {name=l30 lab=ph2}
C {lab_pin.sym} 800 250 0 0 {name=l31 lab=ap}
C {lab_pin.sym} 800 220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MS1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tg at 0.6 V, L 0.3u} 1080 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 190 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1020 220 0 0 {name=l34 lab=ph2b}
C {lab_pin.sym} 1060 250 0 0 {name=l35 lab=ap}
C {lab_pin.sym} 1060 220 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MS2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tg at 0.6 V, L 0.3u} 1340 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 190 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 1280 220 0 0 {name=l38 lab=ph2}
C {lab_pin.sym} 1320 250 0 0 {name=l39 lab=an}
C {lab_pin.sym} 1320 220 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MS3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tg at 0.6 V, L 0.3u} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 0 {name=l41 lab=outn}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=ph2b}
C {lab_pin.sym} 20 470 0 0 {name=l43 lab=an}
C {lab_pin.sym} 20 440 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MS4 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos at 0.45 V} 300 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 410 0 0 {name=l45 lab=cmc}
C {lab_pin.sym} 240 440 0 0 {name=l46 lab=ph2}
C {lab_pin.sym} 280 470 0 0 {name=l47 lab=crb}
C {lab_pin.sym} 280 440 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MS5 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tg at 0.6 V, L 0.3u} 560 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 410 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 500 440 0 0 {name=l50 lab=ph1}
C {lab_pin.sym} 540 470 0 0 {name=l51 lab=ap}
C {lab_pin.sym} 540 440 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=MS6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tg at 0.6 V, L 0.3u} 820 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 410 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} 760 440 0 0 {name=l54 lab=ph1b}
C {lab_pin.sym} 800 470 0 0 {name=l55 lab=ap}
C {lab_pin.sym} 800 440 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MS7 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tg at 0.6 V, L 0.3u} 1080 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 410 0 0 {name=l57 lab=vcm}
C {lab_pin.sym} 1020 440 0 0 {name=l58 lab=ph1}
C {lab_pin.sym} 1060 470 0 0 {name=l59 lab=an}
C {lab_pin.sym} 1060 440 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=MS8 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tg at 0.6 V, L 0.3u} 1340 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 410 0 0 {name=l61 lab=vcm}
C {lab_pin.sym} 1280 440 0 0 {name=l62 lab=ph1b}
C {lab_pin.sym} 1320 470 0 0 {name=l63 lab=an}
C {lab_pin.sym} 1320 440 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MS9 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos at 0.45 V} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=vrep}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=ph1}
C {lab_pin.sym} 20 690 0 0 {name=l67 lab=crb}
C {lab_pin.sym} 20 660 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MI0 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outputs to vcm, wide to beat the ota} 300 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 630 0 0 {name=l69 lab=vcm}
C {lab_pin.sym} 240 660 0 0 {name=l70 lab=init}
C {lab_pin.sym} 280 690 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 280 660 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=MI1 l=0.3u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {outputs to vcm, wide to beat the ota} 560 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 630 0 0 {name=l73 lab=vcm}
C {lab_pin.sym} 500 660 0 0 {name=l74 lab=initb}
C {lab_pin.sym} 540 690 0 0 {name=l75 lab=outp}
C {lab_pin.sym} 540 660 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MI2 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outputs to vcm, wide to beat the ota} 820 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 630 0 0 {name=l77 lab=vcm}
C {lab_pin.sym} 760 660 0 0 {name=l78 lab=init}
C {lab_pin.sym} 800 690 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 800 660 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MI3 l=0.3u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {outputs to vcm, wide to beat the ota} 1080 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 630 0 0 {name=l81 lab=vcm}
C {lab_pin.sym} 1020 660 0 0 {name=l82 lab=initb}
C {lab_pin.sym} 1060 690 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 1060 660 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MI4 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {control plates to replica} 1340 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 630 0 0 {name=l85 lab=vrep}
C {lab_pin.sym} 1280 660 0 0 {name=l86 lab=init}
C {lab_pin.sym} 1320 690 0 0 {name=l87 lab=cmc}
C {lab_pin.sym} 1320 660 0 0 {name=l88 lab=vss}
