v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=set}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=reset}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=test}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=force}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=p1}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=p2d}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=p2db}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=vrefp}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vrefn}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=botp}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=botn}
C {opin.sym} -600 -140 0 0 {name=p14 lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min logic} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=testb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=test}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min logic} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=testb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=test}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min logic} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=forceb}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=force}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min logic} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=forceb}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=force}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP3a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=x1_s}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=set}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP3b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=q1}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=x1_s}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MN3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min logic} 1600 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=x1}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=set}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MN3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min logic} 1860 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=q1}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MP4a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=q1_s}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=x1}
C {lab_pin.sym} 20 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MP4b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 300 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 250 0 0 {name=l37 lab=q1}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 280 190 0 0 {name=l39 lab=q1_s}
C {lab_pin.sym} 280 220 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MN4a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min logic} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 190 0 0 {name=l41 lab=q1}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=x1}
C {lab_pin.sym} 540 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MN4b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min logic} 820 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 190 0 0 {name=l45 lab=q1}
C {lab_pin.sym} 760 220 0 0 {name=l46 lab=p1}
C {lab_pin.sym} 800 250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MP5a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 1080 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 250 0 0 {name=l49 lab=x0_s}
C {lab_pin.sym} 1020 220 0 0 {name=l50 lab=reset}
C {lab_pin.sym} 1060 190 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 220 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=MP5b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 1340 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 250 0 0 {name=l53 lab=x0}
C {lab_pin.sym} 1280 220 0 0 {name=l54 lab=q0}
C {lab_pin.sym} 1320 190 0 0 {name=l55 lab=x0_s}
C {lab_pin.sym} 1320 220 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=MN5a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min logic} 1600 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 190 0 0 {name=l57 lab=x0}
C {lab_pin.sym} 1540 220 0 0 {name=l58 lab=reset}
C {lab_pin.sym} 1580 250 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1580 220 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MN5b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min logic} 1860 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 190 0 0 {name=l61 lab=x0}
C {lab_pin.sym} 1800 220 0 0 {name=l62 lab=q0}
C {lab_pin.sym} 1840 250 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1840 220 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP6a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=q0_s}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=x0}
C {lab_pin.sym} 20 410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MP6b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 300 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 470 0 0 {name=l69 lab=q0}
C {lab_pin.sym} 240 440 0 0 {name=l70 lab=p1}
C {lab_pin.sym} 280 410 0 0 {name=l71 lab=q0_s}
C {lab_pin.sym} 280 440 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MN6a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min logic} 560 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 410 0 0 {name=l73 lab=q0}
C {lab_pin.sym} 500 440 0 0 {name=l74 lab=x0}
C {lab_pin.sym} 540 470 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MN6b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min logic} 820 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 410 0 0 {name=l77 lab=q0}
C {lab_pin.sym} 760 440 0 0 {name=l78 lab=p1}
C {lab_pin.sym} 800 470 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 800 440 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MN7a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4-high stack} 1080 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 410 0 0 {name=l81 lab=g1_x}
C {lab_pin.sym} 1020 440 0 0 {name=l82 lab=p2d}
C {lab_pin.sym} 1060 470 0 0 {name=l83 lab=g1_m}
C {lab_pin.sym} 1060 440 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MN7b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3-high stack} 1340 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 410 0 0 {name=l85 lab=g1_m}
C {lab_pin.sym} 1280 440 0 0 {name=l86 lab=test}
C {lab_pin.sym} 1320 470 0 0 {name=l87 lab=g1_f}
C {lab_pin.sym} 1320 440 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=MN7c l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3-high stack} 1600 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 410 0 0 {name=l89 lab=g1_f}
C {lab_pin.sym} 1540 440 0 0 {name=l90 lab=force}
C {lab_pin.sym} 1580 470 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1580 440 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 440 0 0 {name=MN7d l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3-high stack} 1860 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 410 0 0 {name=l93 lab=g1_m}
C {lab_pin.sym} 1800 440 0 0 {name=l94 lab=testb}
C {lab_pin.sym} 1840 470 0 0 {name=l95 lab=g1_q}
C {lab_pin.sym} 1840 440 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN7e l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3-high stack} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=g1_q}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=q1}
C {lab_pin.sym} 20 690 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=MP7a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens switch on p2d low} 300 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 690 0 0 {name=l101 lab=g1}
C {lab_pin.sym} 240 660 0 0 {name=l102 lab=p2d}
C {lab_pin.sym} 280 630 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=MP7b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 560 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 690 0 0 {name=l105 lab=g1_k}
C {lab_pin.sym} 500 660 0 0 {name=l106 lab=test}
C {lab_pin.sym} 540 630 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 540 660 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=MP7c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 820 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 690 0 0 {name=l109 lab=g1_k}
C {lab_pin.sym} 760 660 0 0 {name=l110 lab=force}
C {lab_pin.sym} 800 630 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 800 660 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MP7d l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 1080 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 690 0 0 {name=l113 lab=g1}
C {lab_pin.sym} 1020 660 0 0 {name=l114 lab=testb}
C {lab_pin.sym} 1060 630 0 0 {name=l115 lab=g1_k}
C {lab_pin.sym} 1060 660 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=MP7e l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 1340 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 690 0 0 {name=l117 lab=g1}
C {lab_pin.sym} 1280 660 0 0 {name=l118 lab=q1}
C {lab_pin.sym} 1320 630 0 0 {name=l119 lab=g1_k}
C {lab_pin.sym} 1320 660 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=MN8a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3-high stack} 1600 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 630 0 0 {name=l121 lab=g0_x}
C {lab_pin.sym} 1540 660 0 0 {name=l122 lab=p2d}
C {lab_pin.sym} 1580 690 0 0 {name=l123 lab=g0_m}
C {lab_pin.sym} 1580 660 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 660 0 0 {name=MN8b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3-high stack} 1860 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 630 0 0 {name=l125 lab=g0_m}
C {lab_pin.sym} 1800 660 0 0 {name=l126 lab=test}
C {lab_pin.sym} 1840 690 0 0 {name=l127 lab=g0_f}
C {lab_pin.sym} 1840 660 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MN8c l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3-high stack} 40 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 0 {name=l129 lab=g0_f}
C {lab_pin.sym} -20 880 0 0 {name=l130 lab=forceb}
C {lab_pin.sym} 20 910 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MN8d l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3-high stack} 300 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 850 0 0 {name=l133 lab=g0_m}
C {lab_pin.sym} 240 880 0 0 {name=l134 lab=testb}
C {lab_pin.sym} 280 910 0 0 {name=l135 lab=g0_q}
C {lab_pin.sym} 280 880 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MN8e l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3-high stack} 560 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 850 0 0 {name=l137 lab=g0_q}
C {lab_pin.sym} 500 880 0 0 {name=l138 lab=q0}
C {lab_pin.sym} 540 910 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 540 880 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=MP8a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens switch on p2d low} 820 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 910 0 0 {name=l141 lab=g0}
C {lab_pin.sym} 760 880 0 0 {name=l142 lab=p2d}
C {lab_pin.sym} 800 850 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 800 880 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=MP8b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 1080 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 910 0 0 {name=l145 lab=g0_k}
C {lab_pin.sym} 1020 880 0 0 {name=l146 lab=test}
C {lab_pin.sym} 1060 850 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1060 880 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 880 0 0 {name=MP8c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 1340 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 910 0 0 {name=l149 lab=g0_k}
C {lab_pin.sym} 1280 880 0 0 {name=l150 lab=forceb}
C {lab_pin.sym} 1320 850 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1320 880 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 880 0 0 {name=MP8d l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 1600 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 910 0 0 {name=l153 lab=g0}
C {lab_pin.sym} 1540 880 0 0 {name=l154 lab=testb}
C {lab_pin.sym} 1580 850 0 0 {name=l155 lab=g0_k}
C {lab_pin.sym} 1580 880 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 880 0 0 {name=MP8e l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up} 1860 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 910 0 0 {name=l157 lab=g0}
C {lab_pin.sym} 1800 880 0 0 {name=l158 lab=q0}
C {lab_pin.sym} 1840 850 0 0 {name=l159 lab=g0_k}
C {lab_pin.sym} 1840 880 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 4u switch} 40 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1130 0 0 {name=l161 lab=n1}
C {lab_pin.sym} -20 1100 0 0 {name=l162 lab=g1}
C {lab_pin.sym} 20 1070 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=MN9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives 4u switch} 300 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1070 0 0 {name=l165 lab=n1}
C {lab_pin.sym} 240 1100 0 0 {name=l166 lab=g1}
C {lab_pin.sym} 280 1130 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 280 1100 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=MP10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 4u switch} 560 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1130 0 0 {name=l169 lab=n0}
C {lab_pin.sym} 500 1100 0 0 {name=l170 lab=g0}
C {lab_pin.sym} 540 1070 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 540 1100 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=MN10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives 4u switch} 820 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1070 0 0 {name=l173 lab=n0}
C {lab_pin.sym} 760 1100 0 0 {name=l174 lab=g0}
C {lab_pin.sym} 800 1130 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 800 1100 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=MP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {decision output} 1080 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1130 0 0 {name=l177 lab=d}
C {lab_pin.sym} 1020 1100 0 0 {name=l178 lab=g1}
C {lab_pin.sym} 1060 1070 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1060 1100 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {decision output} 1340 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1070 0 0 {name=l181 lab=d}
C {lab_pin.sym} 1280 1100 0 0 {name=l182 lab=g1}
C {lab_pin.sym} 1320 1130 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1320 1100 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1100 0 0 {name=MS1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.9 kohm at ss_cold, 0.85 V} 1600 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1130 0 0 {name=l185 lab=botp}
C {lab_pin.sym} 1540 1100 0 0 {name=l186 lab=g1}
C {lab_pin.sym} 1580 1070 0 0 {name=l187 lab=vrefp}
C {lab_pin.sym} 1580 1100 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1100 0 0 {name=MS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.9 kohm at ss_cold, 0.35 V} 1860 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 1070 0 0 {name=l189 lab=botn}
C {lab_pin.sym} 1800 1100 0 0 {name=l190 lab=n1}
C {lab_pin.sym} 1840 1130 0 0 {name=l191 lab=vrefn}
C {lab_pin.sym} 1840 1100 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MS3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.9 kohm at ss_cold, 0.35 V} 40 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 0 {name=l193 lab=botp}
C {lab_pin.sym} -20 1320 0 0 {name=l194 lab=n0}
C {lab_pin.sym} 20 1350 0 0 {name=l195 lab=vrefn}
C {lab_pin.sym} 20 1320 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1320 0 0 {name=MS4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.9 kohm at ss_cold, 0.85 V} 300 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1350 0 0 {name=l197 lab=botn}
C {lab_pin.sym} 240 1320 0 0 {name=l198 lab=g0}
C {lab_pin.sym} 280 1290 0 0 {name=l199 lab=vrefp}
C {lab_pin.sym} 280 1320 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MN7f l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {g0 high before g1 may fall} 40 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1510 0 0 {name=l901 lab=g1}
C {lab_pin.sym} -20 1540 0 0 {name=l902 lab=g0}
C {lab_pin.sym} 20 1570 0 0 {name=l903 lab=g1_x}
C {lab_pin.sym} 20 1540 0 0 {name=l904 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1540 0 0 {name=MP7f l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l905 lab=g1}
C {lab_pin.sym} 240 1540 0 0 {name=l906 lab=g0}
C {lab_pin.sym} 280 1510 0 0 {name=l907 lab=vdd}
C {lab_pin.sym} 280 1540 0 0 {name=l908 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=MN8f l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {g1 high before g0 may fall} 560 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1510 0 0 {name=l909 lab=g0}
C {lab_pin.sym} 500 1540 0 0 {name=l910 lab=g1}
C {lab_pin.sym} 540 1570 0 0 {name=l911 lab=g0_x}
C {lab_pin.sym} 540 1540 0 0 {name=l912 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1540 0 0 {name=MP8f l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l913 lab=g0}
C {lab_pin.sym} 760 1540 0 0 {name=l914 lab=g1}
C {lab_pin.sym} 800 1510 0 0 {name=l915 lab=vdd}
C {lab_pin.sym} 800 1540 0 0 {name=l916 lab=vdd}
