v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=ph1}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=ph2}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=pd}
C {opin.sym} -300 -300 0 0 {name=p6 lab=pdb}
C {opin.sym} -300 -280 0 0 {name=p7 lab=p1}
C {opin.sym} -300 -260 0 0 {name=p8 lab=p1b}
C {opin.sym} -300 -240 0 0 {name=p9 lab=p1a}
C {opin.sym} -300 -220 0 0 {name=p10 lab=p1ab}
C {opin.sym} -300 -200 0 0 {name=p11 lab=p1d}
C {opin.sym} -300 -180 0 0 {name=p12 lab=p1db}
C {opin.sym} -300 -160 0 0 {name=p13 lab=p2}
C {opin.sym} -300 -140 0 0 {name=p14 lab=p2b}
C {opin.sym} -300 -120 0 0 {name=p15 lab=p2d}
C {opin.sym} -300 -100 0 0 {name=p16 lab=p2db}
C {opin.sym} -300 -80 0 0 {name=p17 lab=cmp}
C {opin.sym} -300 -60 0 0 {name=p18 lab=init}
C {opin.sym} -300 -40 0 0 {name=p19 lab=initb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pdb to the other cells} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPpd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNm1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {armed by a ph1 after release} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=armb}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=arm_n1}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNm2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=arm_n1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ph1}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNm3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=arm_n1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=arm}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPm1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 1040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=armb}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=pdb}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPm2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 1240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=arm_p1}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=ph1}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPm3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 1440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=arm_p1}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=armb}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=arm}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNm4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 1640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=arm}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=armb}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPm4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 1840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l38 lab=arm}
C {lab_pin.sym} 1780 0 0 0 {name=l39 lab=armb}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNe11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release taken at ph2 rise} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 0 {name=l41 lab=en1b}
C {lab_pin.sym} -20 220 0 0 {name=l42 lab=pdb}
C {lab_pin.sym} 20 250 0 0 {name=l43 lab=en1_n1}
C {lab_pin.sym} 20 220 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=MNe12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 190 0 0 {name=l45 lab=en1_n1}
C {lab_pin.sym} 180 220 0 0 {name=l46 lab=ph2}
C {lab_pin.sym} 220 250 0 0 {name=l47 lab=en1_n2}
C {lab_pin.sym} 220 220 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MNe15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 190 0 0 {name=l49 lab=en1_n2}
C {lab_pin.sym} 380 220 0 0 {name=l50 lab=arm}
C {lab_pin.sym} 420 250 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 420 220 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MNe13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 0 {name=l53 lab=en1_n1}
C {lab_pin.sym} 580 220 0 0 {name=l54 lab=en1}
C {lab_pin.sym} 620 250 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 220 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=MPe11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 190 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 820 250 0 0 {name=l58 lab=en1b}
C {lab_pin.sym} 780 220 0 0 {name=l59 lab=pdb}
C {lab_pin.sym} 820 220 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 220 0 0 {name=MPe12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 1040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 190 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 250 0 0 {name=l62 lab=en1_p1}
C {lab_pin.sym} 980 220 0 0 {name=l63 lab=ph2}
C {lab_pin.sym} 1020 220 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=MPe15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 190 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 250 0 0 {name=l66 lab=en1_p1}
C {lab_pin.sym} 1180 220 0 0 {name=l67 lab=arm}
C {lab_pin.sym} 1220 220 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 220 0 0 {name=MPe13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 1440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 190 0 0 {name=l69 lab=en1_p1}
C {lab_pin.sym} 1420 250 0 0 {name=l70 lab=en1b}
C {lab_pin.sym} 1380 220 0 0 {name=l71 lab=en1}
C {lab_pin.sym} 1420 220 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MNe14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 1640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 190 0 0 {name=l73 lab=en1}
C {lab_pin.sym} 1580 220 0 0 {name=l74 lab=en1b}
C {lab_pin.sym} 1620 250 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1620 220 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=MPe14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 1840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 190 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1820 250 0 0 {name=l78 lab=en1}
C {lab_pin.sym} 1780 220 0 0 {name=l79 lab=en1b}
C {lab_pin.sym} 1820 220 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNe21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {p2 enabled after first p1} 40 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 0 {name=l81 lab=en2b}
C {lab_pin.sym} -20 440 0 0 {name=l82 lab=pdb}
C {lab_pin.sym} 20 470 0 0 {name=l83 lab=en2_n1}
C {lab_pin.sym} 20 440 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=MNe22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 410 0 0 {name=l85 lab=en2_n1}
C {lab_pin.sym} 180 440 0 0 {name=l86 lab=p1}
C {lab_pin.sym} 220 470 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 220 440 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=MNe23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 440 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 410 0 0 {name=l89 lab=en2_n1}
C {lab_pin.sym} 380 440 0 0 {name=l90 lab=en2}
C {lab_pin.sym} 420 470 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 420 440 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=MPe21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 410 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 620 470 0 0 {name=l94 lab=en2b}
C {lab_pin.sym} 580 440 0 0 {name=l95 lab=pdb}
C {lab_pin.sym} 620 440 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 440 0 0 {name=MPe22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 840 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 410 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 820 470 0 0 {name=l98 lab=en2_p1}
C {lab_pin.sym} 780 440 0 0 {name=l99 lab=p1}
C {lab_pin.sym} 820 440 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 440 0 0 {name=MPe23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 1040 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 410 0 0 {name=l101 lab=en2_p1}
C {lab_pin.sym} 1020 470 0 0 {name=l102 lab=en2b}
C {lab_pin.sym} 980 440 0 0 {name=l103 lab=en2}
C {lab_pin.sym} 1020 440 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MNe24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 1240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 410 0 0 {name=l105 lab=en2}
C {lab_pin.sym} 1180 440 0 0 {name=l106 lab=en2b}
C {lab_pin.sym} 1220 470 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 440 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 440 0 0 {name=MPe24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 1440 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 410 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1420 470 0 0 {name=l110 lab=en2}
C {lab_pin.sym} 1380 440 0 0 {name=l111 lab=en2b}
C {lab_pin.sym} 1420 440 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=MNe31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {init ends with first p2} 1640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 410 0 0 {name=l113 lab=en3b}
C {lab_pin.sym} 1580 440 0 0 {name=l114 lab=pdb}
C {lab_pin.sym} 1620 470 0 0 {name=l115 lab=en3_n1}
C {lab_pin.sym} 1620 440 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=MNe32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 1840 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 410 0 0 {name=l117 lab=en3_n1}
C {lab_pin.sym} 1780 440 0 0 {name=l118 lab=p2}
C {lab_pin.sym} 1820 470 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 440 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNe33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l121 lab=en3_n1}
C {lab_pin.sym} -20 660 0 0 {name=l122 lab=en3}
C {lab_pin.sym} 20 690 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=MPe31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 630 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 220 690 0 0 {name=l126 lab=en3b}
C {lab_pin.sym} 180 660 0 0 {name=l127 lab=pdb}
C {lab_pin.sym} 220 660 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 660 0 0 {name=MPe32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 630 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 420 690 0 0 {name=l130 lab=en3_p1}
C {lab_pin.sym} 380 660 0 0 {name=l131 lab=p2}
C {lab_pin.sym} 420 660 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=MPe33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 0 {name=l133 lab=en3_p1}
C {lab_pin.sym} 620 690 0 0 {name=l134 lab=en3b}
C {lab_pin.sym} 580 660 0 0 {name=l135 lab=en3}
C {lab_pin.sym} 620 660 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MNe34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 630 0 0 {name=l137 lab=en3}
C {lab_pin.sym} 780 660 0 0 {name=l138 lab=en3b}
C {lab_pin.sym} 820 690 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 820 660 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 660 0 0 {name=MPe34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 1040 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 630 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1020 690 0 0 {name=l142 lab=en3}
C {lab_pin.sym} 980 660 0 0 {name=l143 lab=en3b}
C {lab_pin.sym} 1020 660 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MNa1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nand drives p1ab and p1 tree} 1240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 630 0 0 {name=l145 lab=p1ab}
C {lab_pin.sym} 1180 660 0 0 {name=l146 lab=ph1}
C {lab_pin.sym} 1220 690 0 0 {name=l147 lab=p1ab_n}
C {lab_pin.sym} 1220 660 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MNa2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches its pair} 1440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 630 0 0 {name=l149 lab=p1ab_n}
C {lab_pin.sym} 1380 660 0 0 {name=l150 lab=en1}
C {lab_pin.sym} 1420 690 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1420 660 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 660 0 0 {name=MPa1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches its pair} 1640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 630 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1620 690 0 0 {name=l154 lab=p1ab}
C {lab_pin.sym} 1580 660 0 0 {name=l155 lab=ph1}
C {lab_pin.sym} 1620 660 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 660 0 0 {name=MPa2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches its pair} 1840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 630 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1820 690 0 0 {name=l158 lab=p1ab}
C {lab_pin.sym} 1780 660 0 0 {name=l159 lab=en1}
C {lab_pin.sym} 1820 660 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MNp1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {50 ff top-plate load} 40 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 0 {name=l161 lab=p1a}
C {lab_pin.sym} -20 880 0 0 {name=l162 lab=p1ab}
C {lab_pin.sym} 20 910 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 880 0 0 {name=MPp1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 240 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 850 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 220 910 0 0 {name=l166 lab=p1a}
C {lab_pin.sym} 180 880 0 0 {name=l167 lab=p1ab}
C {lab_pin.sym} 220 880 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=MNp1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {50 ff plus delay taps} 440 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 850 0 0 {name=l169 lab=p1}
C {lab_pin.sym} 380 880 0 0 {name=l170 lab=p1ab}
C {lab_pin.sym} 420 910 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 420 880 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MPp1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 640 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 850 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 620 910 0 0 {name=l174 lab=p1}
C {lab_pin.sym} 580 880 0 0 {name=l175 lab=p1ab}
C {lab_pin.sym} 620 880 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 880 0 0 {name=MNp1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {50 ff} 840 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 850 0 0 {name=l177 lab=p1b}
C {lab_pin.sym} 780 880 0 0 {name=l178 lab=p1}
C {lab_pin.sym} 820 910 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 820 880 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 880 0 0 {name=MPp1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 1040 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 850 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1020 910 0 0 {name=l182 lab=p1b}
C {lab_pin.sym} 980 880 0 0 {name=l183 lab=p1}
C {lab_pin.sym} 1020 880 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MNds l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast fall} 1240 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 850 0 0 {name=l185 lab=p1del}
C {lab_pin.sym} 1180 880 0 0 {name=l186 lab=p1}
C {lab_pin.sym} 1220 910 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1220 880 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 880 0 0 {name=MPds l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, p1d waits for the decisions} 1440 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 850 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1420 910 0 0 {name=l190 lab=p1del}
C {lab_pin.sym} 1380 880 0 0 {name=l191 lab=p1}
C {lab_pin.sym} 1420 880 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=MNd1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 ff, series nmos 2x} 1640 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 850 0 0 {name=l193 lab=p1d}
C {lab_pin.sym} 1580 880 0 0 {name=l194 lab=p1ab}
C {lab_pin.sym} 1620 910 0 0 {name=l195 lab=p1d_n}
C {lab_pin.sym} 1620 880 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=MNd2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches its pair} 1840 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 850 0 0 {name=l197 lab=p1d_n}
C {lab_pin.sym} 1780 880 0 0 {name=l198 lab=p1del}
C {lab_pin.sym} 1820 910 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1820 880 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPd1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches its pair} 40 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 20 1130 0 0 {name=l202 lab=p1d}
C {lab_pin.sym} -20 1100 0 0 {name=l203 lab=p1ab}
C {lab_pin.sym} 20 1100 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MPd2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches its pair} 240 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1070 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 220 1130 0 0 {name=l206 lab=p1d}
C {lab_pin.sym} 180 1100 0 0 {name=l207 lab=p1del}
C {lab_pin.sym} 220 1100 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MNp1db l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 ff bootsw load} 440 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1070 0 0 {name=l209 lab=p1db}
C {lab_pin.sym} 380 1100 0 0 {name=l210 lab=p1d}
C {lab_pin.sym} 420 1130 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 420 1100 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MPp1db l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 640 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1070 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 620 1130 0 0 {name=l214 lab=p1db}
C {lab_pin.sym} 580 1100 0 0 {name=l215 lab=p1d}
C {lab_pin.sym} 620 1100 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MNdl l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, l 16u: p1late > 2.5 ns at ff} 840 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1070 0 0 {name=l217 lab=p1slow}
C {lab_pin.sym} 780 1100 0 0 {name=l218 lab=p1ab}
C {lab_pin.sym} 820 1130 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 820 1100 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MPdl l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fast rise} 1040 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1070 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1020 1130 0 0 {name=l222 lab=p1slow}
C {lab_pin.sym} 980 1100 0 0 {name=l223 lab=p1ab}
C {lab_pin.sym} 1020 1100 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MNdlb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer keeps cmp coupling off the slow node} 1240 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1070 0 0 {name=l225 lab=p1late}
C {lab_pin.sym} 1180 1100 0 0 {name=l226 lab=p1slow}
C {lab_pin.sym} 1220 1130 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1220 1100 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPdlb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 1440 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1070 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1420 1130 0 0 {name=l230 lab=p1late}
C {lab_pin.sym} 1380 1100 0 0 {name=l231 lab=p1slow}
C {lab_pin.sym} 1420 1100 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MNc1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmp aoi, 100 ff} 1640 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1070 0 0 {name=l233 lab=cmp}
C {lab_pin.sym} 1580 1100 0 0 {name=l234 lab=p1cmp}
C {lab_pin.sym} 1620 1130 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MNc2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches its pair} 1840 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1070 0 0 {name=l237 lab=cmp}
C {lab_pin.sym} 1780 1100 0 0 {name=l238 lab=p1late}
C {lab_pin.sym} 1820 1130 0 0 {name=l239 lab=cmp_n}
C {lab_pin.sym} 1820 1100 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNc3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches its pair} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 0 {name=l241 lab=cmp_n}
C {lab_pin.sym} -20 1320 0 0 {name=l242 lab=p2b}
C {lab_pin.sym} 20 1350 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 20 1320 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1320 0 0 {name=MPc1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pmos 2x for the rising edge} 240 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1290 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 220 1350 0 0 {name=l246 lab=cmp_p}
C {lab_pin.sym} 180 1320 0 0 {name=l247 lab=p1cmp}
C {lab_pin.sym} 220 1320 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1320 0 0 {name=MPc2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches its pair} 440 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1290 0 0 {name=l249 lab=cmp_p}
C {lab_pin.sym} 420 1350 0 0 {name=l250 lab=cmp}
C {lab_pin.sym} 380 1320 0 0 {name=l251 lab=p1late}
C {lab_pin.sym} 420 1320 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=MPc3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches its pair} 640 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1290 0 0 {name=l253 lab=cmp_p}
C {lab_pin.sym} 620 1350 0 0 {name=l254 lab=cmp}
C {lab_pin.sym} 580 1320 0 0 {name=l255 lab=p2b}
C {lab_pin.sym} 620 1320 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1320 0 0 {name=MNb1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nand drives p2b, p2d and cmp} 840 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1290 0 0 {name=l257 lab=p2b}
C {lab_pin.sym} 780 1320 0 0 {name=l258 lab=ph2}
C {lab_pin.sym} 820 1350 0 0 {name=l259 lab=p2b_n}
C {lab_pin.sym} 820 1320 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1320 0 0 {name=MNb2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches its pair} 1040 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1290 0 0 {name=l261 lab=p2b_n}
C {lab_pin.sym} 980 1320 0 0 {name=l262 lab=en2}
C {lab_pin.sym} 1020 1350 0 0 {name=l263 lab=p2b_m}
C {lab_pin.sym} 1020 1320 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1320 0 0 {name=MPb1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches its pair} 1240 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1290 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1220 1350 0 0 {name=l266 lab=p2b}
C {lab_pin.sym} 1180 1320 0 0 {name=l267 lab=ph2}
C {lab_pin.sym} 1220 1320 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1320 0 0 {name=MPb2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches its pair} 1440 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1290 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 1420 1350 0 0 {name=l270 lab=p2b}
C {lab_pin.sym} 1380 1320 0 0 {name=l271 lab=en2}
C {lab_pin.sym} 1420 1320 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1320 0 0 {name=MNp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {50 ff} 1640 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1290 0 0 {name=l273 lab=p2}
C {lab_pin.sym} 1580 1320 0 0 {name=l274 lab=p2b}
C {lab_pin.sym} 1620 1350 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1620 1320 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1320 0 0 {name=MPp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 1840 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1290 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 1820 1350 0 0 {name=l278 lab=p2}
C {lab_pin.sym} 1780 1320 0 0 {name=l279 lab=p2b}
C {lab_pin.sym} 1820 1320 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MNde l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast fall} 40 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1510 0 0 {name=l281 lab=p2del}
C {lab_pin.sym} -20 1540 0 0 {name=l282 lab=p2}
C {lab_pin.sym} 20 1570 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 20 1540 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1540 0 0 {name=MPde l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, sets the 1 ns fall of p2d} 240 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1510 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 220 1570 0 0 {name=l286 lab=p2del}
C {lab_pin.sym} 180 1540 0 0 {name=l287 lab=p2}
C {lab_pin.sym} 220 1540 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1540 0 0 {name=MNe1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {150 ff, series nmos 2x} 440 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1510 0 0 {name=l289 lab=p2d}
C {lab_pin.sym} 380 1540 0 0 {name=l290 lab=p2b}
C {lab_pin.sym} 420 1570 0 0 {name=l291 lab=p2d_n}
C {lab_pin.sym} 420 1540 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=MNe2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size, state only} 640 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1510 0 0 {name=l293 lab=p2d_n}
C {lab_pin.sym} 580 1540 0 0 {name=l294 lab=p2del}
C {lab_pin.sym} 620 1570 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 620 1540 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1540 0 0 {name=MPe1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 840 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1510 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 820 1570 0 0 {name=l298 lab=p2d}
C {lab_pin.sym} 780 1540 0 0 {name=l299 lab=p2b}
C {lab_pin.sym} 820 1540 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1540 0 0 {name=MPe2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size, state only} 1040 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1510 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 1020 1570 0 0 {name=l302 lab=p2d}
C {lab_pin.sym} 980 1540 0 0 {name=l303 lab=p2del}
C {lab_pin.sym} 1020 1540 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1540 0 0 {name=MNp2db l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {150 ff} 1240 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1510 0 0 {name=l305 lab=p2db}
C {lab_pin.sym} 1180 1540 0 0 {name=l306 lab=p2d}
C {lab_pin.sym} 1220 1570 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1220 1540 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1540 0 0 {name=MPp2db l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 1440 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1510 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 1420 1570 0 0 {name=l310 lab=p2db}
C {lab_pin.sym} 1380 1540 0 0 {name=l311 lab=p2d}
C {lab_pin.sym} 1420 1540 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1540 0 0 {name=MNi1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {init nor} 1640 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1510 0 0 {name=l313 lab=init}
C {lab_pin.sym} 1580 1540 0 0 {name=l314 lab=p1ab}
C {lab_pin.sym} 1620 1570 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1620 1540 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1540 0 0 {name=MNi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches its pair} 1840 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1510 0 0 {name=l317 lab=init}
C {lab_pin.sym} 1780 1540 0 0 {name=l318 lab=en3}
C {lab_pin.sym} 1820 1570 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1820 1540 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MPi1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pmos 2x} 40 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1730 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 20 1790 0 0 {name=l322 lab=init_p}
C {lab_pin.sym} -20 1760 0 0 {name=l323 lab=p1ab}
C {lab_pin.sym} 20 1760 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1760 0 0 {name=MPi2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches its pair} 240 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1730 0 0 {name=l325 lab=init_p}
C {lab_pin.sym} 220 1790 0 0 {name=l326 lab=init}
C {lab_pin.sym} 180 1760 0 0 {name=l327 lab=en3}
C {lab_pin.sym} 220 1760 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1760 0 0 {name=MNib l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches its pair} 440 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1730 0 0 {name=l329 lab=initb}
C {lab_pin.sym} 380 1760 0 0 {name=l330 lab=init}
C {lab_pin.sym} 420 1790 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 420 1760 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1760 0 0 {name=MPib l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 640 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1730 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 620 1790 0 0 {name=l334 lab=initb}
C {lab_pin.sym} 580 1760 0 0 {name=l335 lab=init}
C {lab_pin.sym} 620 1760 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1760 0 0 {name=MNcs l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmp rises with p1a; decisions end before p1d kicks the input} 840 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1730 0 0 {name=l337 lab=p1cmp}
C {lab_pin.sym} 780 1760 0 0 {name=l338 lab=p1ab}
C {lab_pin.sym} 820 1790 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 820 1760 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1760 0 0 {name=MPcs l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 1040 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1730 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 980 1760 0 0 {name=l342 lab=p1ab}
C {lab_pin.sym} 1020 1790 0 0 {name=l343 lab=p1cmp}
C {lab_pin.sym} 1020 1760 0 0 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1760 0 0 {name=MNws l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, p2 waits while the bottom plates open} 1240 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1730 0 0 {name=l345 lab=p1dslow}
C {lab_pin.sym} 1180 1760 0 0 {name=l346 lab=p1db}
C {lab_pin.sym} 1220 1790 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 1220 1760 0 0 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1760 0 0 {name=MPws l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fast rise} 1440 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1730 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 1380 1760 0 0 {name=l350 lab=p1db}
C {lab_pin.sym} 1420 1790 0 0 {name=l351 lab=p1dslow}
C {lab_pin.sym} 1420 1760 0 0 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1760 0 0 {name=MNwd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer} 1640 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1730 0 0 {name=l353 lab=p1ddone}
C {lab_pin.sym} 1580 1760 0 0 {name=l354 lab=p1dslow}
C {lab_pin.sym} 1620 1790 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 1620 1760 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1760 0 0 {name=MPwd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, equal edges} 1840 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1730 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 1780 1760 0 0 {name=l358 lab=p1dslow}
C {lab_pin.sym} 1820 1790 0 0 {name=l359 lab=p1ddone}
C {lab_pin.sym} 1820 1760 0 0 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MNb3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {p2 waits for p1ddone} 40 1900 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1950 0 0 {name=l361 lab=p2b_m}
C {lab_pin.sym} -20 1980 0 0 {name=l362 lab=p1ddone}
C {lab_pin.sym} 20 2010 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 20 1980 0 0 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1980 0 0 {name=MPb3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches its pair} 240 1900 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1950 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 180 1980 0 0 {name=l366 lab=p1ddone}
C {lab_pin.sym} 220 2010 0 0 {name=l367 lab=p2b}
C {lab_pin.sym} 220 1980 0 0 {name=l368 lab=vdd}
