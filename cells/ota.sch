v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=cmc}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=ibias}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=pd}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=pdb}
C {opin.sym} -400 -200 0 0 {name=p11 lab=cmd}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=cmdin}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=p1}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=p1b}
T {first-stage cm loop out on cmd, back on cmdin; joined outside so it can be broken} -380 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB0 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {10 uA diode, two units} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MB1 l=0.5u w=2u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
T {12 units, 60 uA: vbn gates (4 pF) settle in 50 ns at wake} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MB2 l=4u w=6u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
T {12 sink units, 5 uA each} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MB3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 5 uA to vcn} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vcn}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MB4 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak diode, sink vds about 0.2 V} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MB5 l=4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink unit, 5 uA from vcp} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MB6 l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak diode, top vsd about 0.2 V} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=vcp}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MT l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {40 uA tail, vsd 0.2 V at ss_cold} 300 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 190 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm1 for 80 MHz ugf} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 540 250 0 0 {name=l35 lab=fp}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm1 for 80 MHz ugf} 820 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 760 220 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 800 250 0 0 {name=l39 lab=fn}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M3 l=4u w=6u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
T {30 uA sink, L 4u for output resistance} 1080 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=fp}
C {lab_pin.sym} 1020 220 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1060 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M4 l=4u w=6u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
T {30 uA sink, L 4u for output resistance} 1340 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=fn}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1320 250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M5 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos cascode} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=gp}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=vcn}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=fp}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M6 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos cascode} 300 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 410 0 0 {name=l53 lab=gn}
C {lab_pin.sym} 240 440 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 280 470 0 0 {name=l55 lab=fn}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M7 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos cascode} 560 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 410 0 0 {name=l57 lab=tp}
C {lab_pin.sym} 500 440 0 0 {name=l58 lab=vcp}
C {lab_pin.sym} 540 470 0 0 {name=l59 lab=gp}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=M8 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos cascode} 820 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 410 0 0 {name=l61 lab=tn}
C {lab_pin.sym} 760 440 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 800 470 0 0 {name=l63 lab=gn}
C {lab_pin.sym} 800 440 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M9 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {10 uA top source, 2 units} 1080 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 410 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 440 0 0 {name=l66 lab=cmdin}
C {lab_pin.sym} 1060 470 0 0 {name=l67 lab=tp}
C {lab_pin.sym} 1060 440 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=M10 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {10 uA top source, 2 units} 1340 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 410 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1280 440 0 0 {name=l70 lab=cmdin}
C {lab_pin.sym} 1320 470 0 0 {name=l71 lab=tn}
C {lab_pin.sym} 1320 440 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M11 l=4u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {10 uA tail} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=cms}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 20 690 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {senses gp} 300 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 630 0 0 {name=l77 lab=cmx}
C {lab_pin.sym} 240 660 0 0 {name=l78 lab=gp}
C {lab_pin.sym} 280 690 0 0 {name=l79 lab=cms}
C {lab_pin.sym} 280 660 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {senses gn} 560 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 630 0 0 {name=l81 lab=cmx}
C {lab_pin.sym} 500 660 0 0 {name=l82 lab=gn}
C {lab_pin.sym} 540 690 0 0 {name=l83 lab=cms}
C {lab_pin.sym} 540 660 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=M14 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {reference side, two units} 820 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 630 0 0 {name=l85 lab=cmd}
C {lab_pin.sym} 760 660 0 0 {name=l86 lab=vref}
C {lab_pin.sym} 800 690 0 0 {name=l87 lab=cms}
C {lab_pin.sym} 800 660 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 uA diode for top sources} 1080 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 630 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1020 660 0 0 {name=l90 lab=cmd}
C {lab_pin.sym} 1060 690 0 0 {name=l91 lab=cmd}
C {lab_pin.sym} 1060 660 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=M29 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M15 drain voltage} 1340 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 630 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1280 660 0 0 {name=l94 lab=cmx}
C {lab_pin.sym} 1320 690 0 0 {name=l95 lab=cmx}
C {lab_pin.sym} 1320 660 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M16 l=4u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {10 uA into replica} 40 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 0 {name=l97 lab=vref}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 20 910 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=M17 l=0.35u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output pmos replica at 1/9} 300 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 850 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 240 880 0 0 {name=l102 lab=vref}
C {lab_pin.sym} 280 910 0 0 {name=l103 lab=vref}
C {lab_pin.sym} 280 880 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=M18 l=0.35u w=36u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 118 uA, gm2 1.2 mS} 560 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 850 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 500 880 0 0 {name=l106 lab=gp}
C {lab_pin.sym} 540 910 0 0 {name=l107 lab=outp}
C {lab_pin.sym} 540 880 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=M19 l=0.35u w=36u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 118 uA, gm2 1.2 mS} 820 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 850 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 760 880 0 0 {name=l110 lab=gn}
C {lab_pin.sym} 800 910 0 0 {name=l111 lab=outn}
C {lab_pin.sym} 800 880 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=M20 l=0.8u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb-driven sink, L 0.8u for gain} 1080 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 850 0 0 {name=l113 lab=outp}
C {lab_pin.sym} 1020 880 0 0 {name=l114 lab=cmc}
C {lab_pin.sym} 1060 910 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1060 880 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=M21 l=0.8u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb-driven sink, L 0.8u for gain} 1340 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 850 0 0 {name=l117 lab=outn}
C {lab_pin.sym} 1280 880 0 0 {name=l118 lab=cmc}
C {lab_pin.sym} 1320 910 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1320 880 0 0 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R1 w=0.5u l=7u model=rppd body=vss b=0 m=1 spiceprefix=X}
T {nulling resistor, zero near p2} 40 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1070 0 0 {name=l121 lab=gp}
C {lab_pin.sym} 0 1130 0 0 {name=l122 lab=zp}
C {sg13g2_pr/rppd.sym} 260 1100 0 0 {name=R2 w=0.5u l=7u model=rppd body=vss b=0 m=1 spiceprefix=X}
T {nulling resistor, zero near p2} 300 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1070 0 0 {name=l123 lab=gn}
C {lab_pin.sym} 260 1130 0 0 {name=l124 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 520 1100 0 0 {name=C1 model=cap_cmim w=14.8u l=14.8u m=1 spiceprefix=X}
T {cc 0.33 pF for 80 MHz at ss_hot} 560 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1070 0 0 {name=l125 lab=zp}
C {lab_pin.sym} 520 1130 0 0 {name=l126 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 780 1100 0 0 {name=C2 model=cap_cmim w=14.8u l=14.8u m=1 spiceprefix=X}
T {cc 0.33 pF for 80 MHz at ss_hot} 820 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1070 0 0 {name=l127 lab=zn}
C {lab_pin.sym} 780 1130 0 0 {name=l128 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd: mirror gates to vdd} 1080 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1070 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1020 1100 0 0 {name=l130 lab=pdb}
C {lab_pin.sym} 1060 1130 0 0 {name=l131 lab=ibias}
C {lab_pin.sym} 1060 1100 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd: cascode gate to vdd} 1340 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1070 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1280 1100 0 0 {name=l134 lab=pdb}
C {lab_pin.sym} 1320 1130 0 0 {name=l135 lab=vcp}
C {lab_pin.sym} 1320 1100 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd: top source gates to vdd} 40 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l138 lab=pdb}
C {lab_pin.sym} 20 1350 0 0 {name=l139 lab=cmd}
C {lab_pin.sym} 20 1320 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1320 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd: output pmos off} 300 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1290 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 240 1320 0 0 {name=l142 lab=pdb}
C {lab_pin.sym} 280 1350 0 0 {name=l143 lab=gp}
C {lab_pin.sym} 280 1320 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1320 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd: output pmos off} 560 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1290 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 500 1320 0 0 {name=l146 lab=pdb}
C {lab_pin.sym} 540 1350 0 0 {name=l147 lab=gn}
C {lab_pin.sym} 540 1320 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1320 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd: sink gates to vss} 820 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1290 0 0 {name=l149 lab=vbn}
C {lab_pin.sym} 760 1320 0 0 {name=l150 lab=pd}
C {lab_pin.sym} 800 1350 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 800 1320 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd: cascode gate to vss} 1080 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1290 0 0 {name=l153 lab=vcn}
C {lab_pin.sym} 1020 1320 0 0 {name=l154 lab=pd}
C {lab_pin.sym} 1060 1350 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1060 1320 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M30 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ph1: first-stage outputs joined, so the reset outputs stay balanced} 40 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1510 0 0 {name=l150 lab=gp}
C {lab_pin.sym} -20 1540 0 0 {name=l151 lab=p1}
C {lab_pin.sym} 20 1570 0 0 {name=l152 lab=gn}
C {lab_pin.sym} 20 1540 0 0 {name=l153 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1540 0 0 {name=M31 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1510 0 0 {name=l154 lab=gp}
C {lab_pin.sym} 240 1540 0 0 {name=l155 lab=p1b}
C {lab_pin.sym} 280 1570 0 0 {name=l156 lab=gn}
C {lab_pin.sym} 280 1540 0 0 {name=l157 lab=vdd}
