v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=vin}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=p1d}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=p1db}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=pd}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=bcf}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=b1}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=b2}
C {iopin.sym} -300 -220 0 0 {name=p10 lab=b3}
C {iopin.sym} -300 -200 0 0 {name=p11 lab=b4}
C {iopin.sym} -300 -180 0 0 {name=p12 lab=b5}
C {iopin.sym} -300 -160 0 0 {name=p13 lab=b6}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd inverter, feeds the on driver} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pdb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on = p1d and not pd, no stacked node} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=pdb}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=p1db}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=on}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets the gate discharge current} 640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=on}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=p1db}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd forces off state} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=on}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=on}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=onb}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=onb}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=on}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow: bot released after gate rises} 1440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=onb}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=late}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow: bot grounded after gate falls} 1640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=late}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=onb}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=late}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=off}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds off against the bot edges} 2040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l41 lab=off}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=late}
C {lab_pin.sym} 2020 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {cb 1 pf, 5x gate load} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 190 0 0 {name=l45 lab=top}
C {lab_pin.sym} 0 250 0 0 {name=l46 lab=bot}
C {sg13g2_pr/cap_cmim.sym} 200 220 0 0 {name=C2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
T {10 ff against edge kicks} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 190 0 0 {name=l47 lab=pdb}
C {lab_pin.sym} 200 250 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 220 0 0 {name=C3 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
T {30 ff against edge kicks} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 190 0 0 {name=l49 lab=on}
C {lab_pin.sym} 400 250 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 220 0 0 {name=C4 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
T {10 ff against edge kicks} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 190 0 0 {name=l51 lab=onb}
C {lab_pin.sym} 600 250 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 220 0 0 {name=C5 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {24 ff, sets the bot delays} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 190 0 0 {name=l53 lab=late}
C {lab_pin.sym} 800 250 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {charges cb to vdd while off, well on top} 40 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l56 lab=gate}
C {lab_pin.sym} 20 470 0 0 {name=l57 lab=top}
C {lab_pin.sym} 20 440 0 0 {name=l58 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds bot through the turn-on share} 240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 410 0 0 {name=l59 lab=bot}
C {lab_pin.sym} 180 440 0 0 {name=l60 lab=off}
C {lab_pin.sym} 220 470 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 220 440 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cb top onto gate, fast rise} 440 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 410 0 0 {name=l63 lab=top}
C {lab_pin.sym} 380 440 0 0 {name=l64 lab=ctl}
C {lab_pin.sym} 420 470 0 0 {name=l65 lab=gate}
C {lab_pin.sym} 420 440 0 0 {name=l66 lab=top}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds m14 off while off} 640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 580 440 0 0 {name=l68 lab=on}
C {lab_pin.sym} 620 470 0 0 {name=l69 lab=ctl}
C {lab_pin.sym} 620 440 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns m14 on, narrow for a gentle share} 840 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 410 0 0 {name=l71 lab=ctl}
C {lab_pin.sym} 780 440 0 0 {name=l72 lab=on}
C {lab_pin.sym} 820 470 0 0 {name=l73 lab=bot}
C {lab_pin.sym} 820 440 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ctl follows vin, vgs of m14 = vdd} 1040 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 410 0 0 {name=l75 lab=ctl}
C {lab_pin.sym} 980 440 0 0 {name=l76 lab=gate}
C {lab_pin.sym} 1020 470 0 0 {name=l77 lab=bot}
C {lab_pin.sym} 1020 440 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=M18 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cb bottom onto vin, wide to limit bot dip at turn-on} 1240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 410 0 0 {name=l79 lab=vin}
C {lab_pin.sym} 1180 440 0 0 {name=l80 lab=gate}
C {lab_pin.sym} 1220 470 0 0 {name=l81 lab=bot}
C {lab_pin.sym} 1220 440 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode: boost above vdd drops here} 1440 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 410 0 0 {name=l83 lab=gate}
C {lab_pin.sym} 1380 440 0 0 {name=l84 lab=gate}
C {lab_pin.sym} 1420 470 0 0 {name=l85 lab=drop}
C {lab_pin.sym} 1420 440 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ends the discharge once gate < vdd} 1640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 410 0 0 {name=l87 lab=gate}
C {lab_pin.sym} 1580 440 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1620 470 0 0 {name=l89 lab=drop}
C {lab_pin.sym} 1620 440 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {protects m4, drop - on stays under vin} 1840 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 410 0 0 {name=l91 lab=drop}
C {lab_pin.sym} 1780 440 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1820 470 0 0 {name=l93 lab=on}
C {lab_pin.sym} 1820 440 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M22 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cf switch, 2x unit for 250 ff} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l95 lab=bcf}
C {lab_pin.sym} -20 660 0 0 {name=l96 lab=gate}
C {lab_pin.sym} 20 690 0 0 {name=l97 lab=vin}
C {lab_pin.sym} 20 660 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=M23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, <= 200 ohm at ss_cold} 240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 630 0 0 {name=l99 lab=b1}
C {lab_pin.sym} 180 660 0 0 {name=l100 lab=gate}
C {lab_pin.sym} 220 690 0 0 {name=l101 lab=vin}
C {lab_pin.sym} 220 660 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=M24 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, <= 200 ohm at ss_cold} 440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 630 0 0 {name=l103 lab=b2}
C {lab_pin.sym} 380 660 0 0 {name=l104 lab=gate}
C {lab_pin.sym} 420 690 0 0 {name=l105 lab=vin}
C {lab_pin.sym} 420 660 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=M25 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, <= 200 ohm at ss_cold} 640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=b3}
C {lab_pin.sym} 580 660 0 0 {name=l108 lab=gate}
C {lab_pin.sym} 620 690 0 0 {name=l109 lab=vin}
C {lab_pin.sym} 620 660 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=M26 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, <= 200 ohm at ss_cold} 840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 630 0 0 {name=l111 lab=b4}
C {lab_pin.sym} 780 660 0 0 {name=l112 lab=gate}
C {lab_pin.sym} 820 690 0 0 {name=l113 lab=vin}
C {lab_pin.sym} 820 660 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=M27 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, <= 200 ohm at ss_cold} 1040 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 630 0 0 {name=l115 lab=b5}
C {lab_pin.sym} 980 660 0 0 {name=l116 lab=gate}
C {lab_pin.sym} 1020 690 0 0 {name=l117 lab=vin}
C {lab_pin.sym} 1020 660 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=M28 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, <= 200 ohm at ss_cold} 1240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 630 0 0 {name=l119 lab=b6}
C {lab_pin.sym} 1180 660 0 0 {name=l120 lab=gate}
C {lab_pin.sym} 1220 690 0 0 {name=l121 lab=vin}
C {lab_pin.sym} 1220 660 0 0 {name=l122 lab=vss}
