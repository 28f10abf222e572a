v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p_outp lab=outp}
C {ipin.sym} -600 -340 0 0 {name=p_outn lab=outn}
C {iopin.sym} -600 -320 0 0 {name=p_sump lab=sump}
C {iopin.sym} -600 -300 0 0 {name=p_sumn lab=sumn}
C {ipin.sym} -600 -280 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -600 -260 0 0 {name=p_p1 lab=p1}
C {ipin.sym} -600 -240 0 0 {name=p_p1b lab=p1b}
C {ipin.sym} -600 -220 0 0 {name=p_trim0 lab=trim0}
C {ipin.sym} -600 -200 0 0 {name=p_trim1 lab=trim1}
C {ipin.sym} -600 -180 0 0 {name=p_trim2 lab=trim2}
C {ipin.sym} -600 -160 0 0 {name=p_trim3 lab=trim3}
C {ipin.sym} -600 -140 0 0 {name=p_trim4 lab=trim4}
C {iopin.sym} -600 -120 0 0 {name=p_yp lab=yp}
C {iopin.sym} -600 -100 0 0 {name=p_yn lab=yn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cap model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=yp}
T {20f, output load under 50f} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=Cbp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=yp}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=vss}
T {600f, divides by 35} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mrypn l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=yp}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=p1}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vcm}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {divider reset to vcm} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=Mrypp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=vcm}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=p1b}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=yp}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=Can model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1040 30 0 1 {name=l14 lab=yn}
T {20f, output load under 50f} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=Cbn model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=yn}
C {lab_pin.sym} 1300 30 0 1 {name=l16 lab=vss}
T {600f, divides by 35} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Mrynn l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=yn}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=p1}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=vcm}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vss}
T {divider reset to vcm} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=Mrynp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 240 160 0 0 {name=l22 lab=p1b}
C {lab_pin.sym} 280 190 0 1 {name=l23 lab=yn}
C {lab_pin.sym} 280 160 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=Minv0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 500 160 0 0 {name=l26 lab=trim0}
C {lab_pin.sym} 540 190 0 1 {name=l27 lab=trimb0}
C {lab_pin.sym} 540 160 0 1 {name=l28 lab=vdd}
T {code complement} 560 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=Minv0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 1 {name=l29 lab=trimb0}
C {lab_pin.sym} 760 160 0 0 {name=l30 lab=trim0}
C {lab_pin.sym} 800 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 800 160 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=Minv1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 1060 190 0 1 {name=l35 lab=trimb1}
C {lab_pin.sym} 1060 160 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=Minv1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l37 lab=trimb1}
C {lab_pin.sym} 1280 160 0 0 {name=l38 lab=trim1}
C {lab_pin.sym} 1320 190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 160 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Minv2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l42 lab=trim2}
C {lab_pin.sym} 20 350 0 1 {name=l43 lab=trimb2}
C {lab_pin.sym} 20 320 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=Minv2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l45 lab=trimb2}
C {lab_pin.sym} 240 320 0 0 {name=l46 lab=trim2}
C {lab_pin.sym} 280 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 280 320 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=Minv3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 500 320 0 0 {name=l50 lab=trim3}
C {lab_pin.sym} 540 350 0 1 {name=l51 lab=trimb3}
C {lab_pin.sym} 540 320 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=Minv3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l53 lab=trimb3}
C {lab_pin.sym} 760 320 0 0 {name=l54 lab=trim3}
C {lab_pin.sym} 800 350 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 800 320 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=Minv4p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l58 lab=trim4}
C {lab_pin.sym} 1060 350 0 1 {name=l59 lab=trimb4}
C {lab_pin.sym} 1060 320 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=Minv4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l61 lab=trimb4}
C {lab_pin.sym} 1280 320 0 0 {name=l62 lab=trim4}
C {lab_pin.sym} 1320 350 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 320 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=Cup0 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 1 {name=l65 lab=sump}
C {lab_pin.sym} 0 510 0 1 {name=l66 lab=fp0}
T {lsb 2.16f, near mim minimum} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=Msp0n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l67 lab=fp0}
C {lab_pin.sym} 240 480 0 0 {name=l68 lab=trim0}
C {lab_pin.sym} 280 510 0 1 {name=l69 lab=yp}
C {lab_pin.sym} 280 480 0 1 {name=l70 lab=vss}
T {static tg, L 0.5u conducts at 0.6 V} 300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=Msp0p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l71 lab=yp}
C {lab_pin.sym} 500 480 0 0 {name=l72 lab=trimb0}
C {lab_pin.sym} 540 510 0 1 {name=l73 lab=fp0}
C {lab_pin.sym} 540 480 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=Mop0n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l75 lab=fp0}
C {lab_pin.sym} 760 480 0 0 {name=l76 lab=trimb0}
C {lab_pin.sym} 800 510 0 1 {name=l77 lab=yn}
C {lab_pin.sym} 800 480 0 1 {name=l78 lab=vss}
T {bit low, opposite side} 820 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=Mop0p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l79 lab=yn}
C {lab_pin.sym} 1020 480 0 0 {name=l80 lab=trim0}
C {lab_pin.sym} 1060 510 0 1 {name=l81 lab=fp0}
C {lab_pin.sym} 1060 480 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 480 0 0 {name=Cup1 model=cap_cmim w=1.2u l=1.2u m=2 spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=l83 lab=sump}
C {lab_pin.sym} 1300 510 0 1 {name=l84 lab=fp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=Msp1n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l85 lab=fp1}
C {lab_pin.sym} -20 640 0 0 {name=l86 lab=trim1}
C {lab_pin.sym} 20 670 0 1 {name=l87 lab=yp}
C {lab_pin.sym} 20 640 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 640 0 0 {name=Msp1p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 610 0 1 {name=l89 lab=yp}
C {lab_pin.sym} 240 640 0 0 {name=l90 lab=trimb1}
C {lab_pin.sym} 280 670 0 1 {name=l91 lab=fp1}
C {lab_pin.sym} 280 640 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=Mop1n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l93 lab=fp1}
C {lab_pin.sym} 500 640 0 0 {name=l94 lab=trimb1}
C {lab_pin.sym} 540 670 0 1 {name=l95 lab=yn}
C {lab_pin.sym} 540 640 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 640 0 0 {name=Mop1p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 610 0 1 {name=l97 lab=yn}
C {lab_pin.sym} 760 640 0 0 {name=l98 lab=trim1}
C {lab_pin.sym} 800 670 0 1 {name=l99 lab=fp1}
C {lab_pin.sym} 800 640 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 640 0 0 {name=Cup2 model=cap_cmim w=1.2u l=1.2u m=4 spiceprefix=X}
C {lab_pin.sym} 1040 610 0 1 {name=l101 lab=sump}
C {lab_pin.sym} 1040 670 0 1 {name=l102 lab=fp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 640 0 0 {name=Msp2n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l103 lab=fp2}
C {lab_pin.sym} 1280 640 0 0 {name=l104 lab=trim2}
C {lab_pin.sym} 1320 670 0 1 {name=l105 lab=yp}
C {lab_pin.sym} 1320 640 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Msp2p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l107 lab=yp}
C {lab_pin.sym} -20 800 0 0 {name=l108 lab=trimb2}
C {lab_pin.sym} 20 830 0 1 {name=l109 lab=fp2}
C {lab_pin.sym} 20 800 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=Mop2n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l111 lab=fp2}
C {lab_pin.sym} 240 800 0 0 {name=l112 lab=trimb2}
C {lab_pin.sym} 280 830 0 1 {name=l113 lab=yn}
C {lab_pin.sym} 280 800 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=Mop2p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l115 lab=yn}
C {lab_pin.sym} 500 800 0 0 {name=l116 lab=trim2}
C {lab_pin.sym} 540 830 0 1 {name=l117 lab=fp2}
C {lab_pin.sym} 540 800 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=Cup3 model=cap_cmim w=1.2u l=1.2u m=8 spiceprefix=X}
C {lab_pin.sym} 780 770 0 1 {name=l119 lab=sump}
C {lab_pin.sym} 780 830 0 1 {name=l120 lab=fp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=Msp3n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l121 lab=fp3}
C {lab_pin.sym} 1020 800 0 0 {name=l122 lab=trim3}
C {lab_pin.sym} 1060 830 0 1 {name=l123 lab=yp}
C {lab_pin.sym} 1060 800 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=Msp3p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l125 lab=yp}
C {lab_pin.sym} 1280 800 0 0 {name=l126 lab=trimb3}
C {lab_pin.sym} 1320 830 0 1 {name=l127 lab=fp3}
C {lab_pin.sym} 1320 800 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=Mop3n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l129 lab=fp3}
C {lab_pin.sym} -20 960 0 0 {name=l130 lab=trimb3}
C {lab_pin.sym} 20 990 0 1 {name=l131 lab=yn}
C {lab_pin.sym} 20 960 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 960 0 0 {name=Mop3p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 1 {name=l133 lab=yn}
C {lab_pin.sym} 240 960 0 0 {name=l134 lab=trim3}
C {lab_pin.sym} 280 990 0 1 {name=l135 lab=fp3}
C {lab_pin.sym} 280 960 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 520 960 0 0 {name=Cup4 model=cap_cmim w=1.2u l=1.2u m=16 spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l137 lab=sump}
C {lab_pin.sym} 520 990 0 1 {name=l138 lab=fp4}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=Msp4n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l139 lab=fp4}
C {lab_pin.sym} 760 960 0 0 {name=l140 lab=trim4}
C {lab_pin.sym} 800 990 0 1 {name=l141 lab=yp}
C {lab_pin.sym} 800 960 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 960 0 0 {name=Msp4p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l143 lab=yp}
C {lab_pin.sym} 1020 960 0 0 {name=l144 lab=trimb4}
C {lab_pin.sym} 1060 990 0 1 {name=l145 lab=fp4}
C {lab_pin.sym} 1060 960 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 960 0 0 {name=Mop4n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l147 lab=fp4}
C {lab_pin.sym} 1280 960 0 0 {name=l148 lab=trimb4}
C {lab_pin.sym} 1320 990 0 1 {name=l149 lab=yn}
C {lab_pin.sym} 1320 960 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=Mop4p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l151 lab=yn}
C {lab_pin.sym} -20 1120 0 0 {name=l152 lab=trim4}
C {lab_pin.sym} 20 1150 0 1 {name=l153 lab=fp4}
C {lab_pin.sym} 20 1120 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 260 1120 0 0 {name=Cun0 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1090 0 1 {name=l155 lab=sumn}
C {lab_pin.sym} 260 1150 0 1 {name=l156 lab=fn0}
T {lsb 2.16f, near mim minimum} 300 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=Msn0n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l157 lab=fn0}
C {lab_pin.sym} 500 1120 0 0 {name=l158 lab=trim0}
C {lab_pin.sym} 540 1150 0 1 {name=l159 lab=yn}
C {lab_pin.sym} 540 1120 0 1 {name=l160 lab=vss}
T {static tg, L 0.5u conducts at 0.6 V} 560 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1120 0 0 {name=Msn0p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1090 0 1 {name=l161 lab=yn}
C {lab_pin.sym} 760 1120 0 0 {name=l162 lab=trimb0}
C {lab_pin.sym} 800 1150 0 1 {name=l163 lab=fn0}
C {lab_pin.sym} 800 1120 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1120 0 0 {name=Mon0n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l165 lab=fn0}
C {lab_pin.sym} 1020 1120 0 0 {name=l166 lab=trimb0}
C {lab_pin.sym} 1060 1150 0 1 {name=l167 lab=yp}
C {lab_pin.sym} 1060 1120 0 1 {name=l168 lab=vss}
T {bit low, opposite side} 1080 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1120 0 0 {name=Mon0p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 1 {name=l169 lab=yp}
C {lab_pin.sym} 1280 1120 0 0 {name=l170 lab=trim0}
C {lab_pin.sym} 1320 1150 0 1 {name=l171 lab=fn0}
C {lab_pin.sym} 1320 1120 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=Cun1 model=cap_cmim w=1.2u l=1.2u m=2 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 1 {name=l173 lab=sumn}
C {lab_pin.sym} 0 1310 0 1 {name=l174 lab=fn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1280 0 0 {name=Msn1n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1250 0 1 {name=l175 lab=fn1}
C {lab_pin.sym} 240 1280 0 0 {name=l176 lab=trim1}
C {lab_pin.sym} 280 1310 0 1 {name=l177 lab=yn}
C {lab_pin.sym} 280 1280 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1280 0 0 {name=Msn1p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1250 0 1 {name=l179 lab=yn}
C {lab_pin.sym} 500 1280 0 0 {name=l180 lab=trimb1}
C {lab_pin.sym} 540 1310 0 1 {name=l181 lab=fn1}
C {lab_pin.sym} 540 1280 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1280 0 0 {name=Mon1n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1250 0 1 {name=l183 lab=fn1}
C {lab_pin.sym} 760 1280 0 0 {name=l184 lab=trimb1}
C {lab_pin.sym} 800 1310 0 1 {name=l185 lab=yp}
C {lab_pin.sym} 800 1280 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1280 0 0 {name=Mon1p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 1 {name=l187 lab=yp}
C {lab_pin.sym} 1020 1280 0 0 {name=l188 lab=trim1}
C {lab_pin.sym} 1060 1310 0 1 {name=l189 lab=fn1}
C {lab_pin.sym} 1060 1280 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 1280 0 0 {name=Cun2 model=cap_cmim w=1.2u l=1.2u m=4 spiceprefix=X}
C {lab_pin.sym} 1300 1250 0 1 {name=l191 lab=sumn}
C {lab_pin.sym} 1300 1310 0 1 {name=l192 lab=fn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=Msn2n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l193 lab=fn2}
C {lab_pin.sym} -20 1440 0 0 {name=l194 lab=trim2}
C {lab_pin.sym} 20 1470 0 1 {name=l195 lab=yn}
C {lab_pin.sym} 20 1440 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1440 0 0 {name=Msn2p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1410 0 1 {name=l197 lab=yn}
C {lab_pin.sym} 240 1440 0 0 {name=l198 lab=trimb2}
C {lab_pin.sym} 280 1470 0 1 {name=l199 lab=fn2}
C {lab_pin.sym} 280 1440 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=Mon2n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l201 lab=fn2}
C {lab_pin.sym} 500 1440 0 0 {name=l202 lab=trimb2}
C {lab_pin.sym} 540 1470 0 1 {name=l203 lab=yp}
C {lab_pin.sym} 540 1440 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1440 0 0 {name=Mon2p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1410 0 1 {name=l205 lab=yp}
C {lab_pin.sym} 760 1440 0 0 {name=l206 lab=trim2}
C {lab_pin.sym} 800 1470 0 1 {name=l207 lab=fn2}
C {lab_pin.sym} 800 1440 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 1440 0 0 {name=Cun3 model=cap_cmim w=1.2u l=1.2u m=8 spiceprefix=X}
C {lab_pin.sym} 1040 1410 0 1 {name=l209 lab=sumn}
C {lab_pin.sym} 1040 1470 0 1 {name=l210 lab=fn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1440 0 0 {name=Msn3n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1410 0 1 {name=l211 lab=fn3}
C {lab_pin.sym} 1280 1440 0 0 {name=l212 lab=trim3}
C {lab_pin.sym} 1320 1470 0 1 {name=l213 lab=yn}
C {lab_pin.sym} 1320 1440 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Msn3p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l215 lab=yn}
C {lab_pin.sym} -20 1600 0 0 {name=l216 lab=trimb3}
C {lab_pin.sym} 20 1630 0 1 {name=l217 lab=fn3}
C {lab_pin.sym} 20 1600 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=Mon3n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l219 lab=fn3}
C {lab_pin.sym} 240 1600 0 0 {name=l220 lab=trimb3}
C {lab_pin.sym} 280 1630 0 1 {name=l221 lab=yp}
C {lab_pin.sym} 280 1600 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=Mon3p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l223 lab=yp}
C {lab_pin.sym} 500 1600 0 0 {name=l224 lab=trim3}
C {lab_pin.sym} 540 1630 0 1 {name=l225 lab=fn3}
C {lab_pin.sym} 540 1600 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 780 1600 0 0 {name=Cun4 model=cap_cmim w=1.2u l=1.2u m=16 spiceprefix=X}
C {lab_pin.sym} 780 1570 0 1 {name=l227 lab=sumn}
C {lab_pin.sym} 780 1630 0 1 {name=l228 lab=fn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=Msn4n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l229 lab=fn4}
C {lab_pin.sym} 1020 1600 0 0 {name=l230 lab=trim4}
C {lab_pin.sym} 1060 1630 0 1 {name=l231 lab=yn}
C {lab_pin.sym} 1060 1600 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=Msn4p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l233 lab=yn}
C {lab_pin.sym} 1280 1600 0 0 {name=l234 lab=trimb4}
C {lab_pin.sym} 1320 1630 0 1 {name=l235 lab=fn4}
C {lab_pin.sym} 1320 1600 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=Mon4n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l237 lab=fn4}
C {lab_pin.sym} -20 1760 0 0 {name=l238 lab=trimb4}
C {lab_pin.sym} 20 1790 0 1 {name=l239 lab=yp}
C {lab_pin.sym} 20 1760 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1760 0 0 {name=Mon4p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1730 0 1 {name=l241 lab=yp}
C {lab_pin.sym} 240 1760 0 0 {name=l242 lab=trim4}
C {lab_pin.sym} 280 1790 0 1 {name=l243 lab=fn4}
C {lab_pin.sym} 280 1760 0 1 {name=l244 lab=vdd}
