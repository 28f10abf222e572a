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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nor: on = p1d and not pd} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=on}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=p1db}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pmos 2x} 240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sinks gate charge at turn-off} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=on}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=p1db}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd forces off state} 640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=on}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {charges cb to vdd while off, well on top} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=top}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cb bottom to vss while off} 1040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=bot}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=off}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M20 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow rise: bot grounded after gate falls} 1240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=off}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=on}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {releases bot at p1d rise} 1440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=off}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=p1d}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {cb 1 pf, 5x gate load} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 190 0 0 {name=l33 lab=top}
C {lab_pin.sym} 0 250 0 0 {name=l34 lab=bot}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cb top onto gate, fast rise} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 190 0 0 {name=l35 lab=top}
C {lab_pin.sym} 220 250 0 0 {name=l36 lab=gate}
C {lab_pin.sym} 180 220 0 0 {name=l37 lab=ctl}
C {lab_pin.sym} 220 220 0 0 {name=l38 lab=top}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds m7 off while off} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 190 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 250 0 0 {name=l40 lab=ctl}
C {lab_pin.sym} 380 220 0 0 {name=l41 lab=on}
C {lab_pin.sym} 420 220 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kicks m7 on after on rises} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 0 {name=l43 lab=ctl}
C {lab_pin.sym} 580 220 0 0 {name=l44 lab=on}
C {lab_pin.sym} 620 250 0 0 {name=l45 lab=bot}
C {lab_pin.sym} 620 220 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ctl follows vin, vgs of m7 = vdd} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 190 0 0 {name=l47 lab=ctl}
C {lab_pin.sym} 780 220 0 0 {name=l48 lab=gate}
C {lab_pin.sym} 820 250 0 0 {name=l49 lab=bot}
C {lab_pin.sym} 820 220 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=M11 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cb bottom onto vin, wide to limit bot dip at turn-on} 1040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 190 0 0 {name=l51 lab=vin}
C {lab_pin.sym} 980 220 0 0 {name=l52 lab=gate}
C {lab_pin.sym} 1020 250 0 0 {name=l53 lab=bot}
C {lab_pin.sym} 1020 220 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate discharge, vds <= vin when on} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 190 0 0 {name=l55 lab=gate}
C {lab_pin.sym} 1180 220 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1220 250 0 0 {name=l57 lab=on}
C {lab_pin.sym} 1220 220 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=M13 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cf switch, 2x unit for 250 ff} 1440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 190 0 0 {name=l59 lab=bcf}
C {lab_pin.sym} 1380 220 0 0 {name=l60 lab=gate}
C {lab_pin.sym} 1420 250 0 0 {name=l61 lab=vin}
C {lab_pin.sym} 1420 220 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, <= 200 ohm at ss_cold} 40 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 0 {name=l63 lab=b1}
C {lab_pin.sym} -20 440 0 0 {name=l64 lab=gate}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=vin}
C {lab_pin.sym} 20 440 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=M15 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, <= 200 ohm at ss_cold} 240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 410 0 0 {name=l67 lab=b2}
C {lab_pin.sym} 180 440 0 0 {name=l68 lab=gate}
C {lab_pin.sym} 220 470 0 0 {name=l69 lab=vin}
C {lab_pin.sym} 220 440 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=M16 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, <= 200 ohm at ss_cold} 440 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 410 0 0 {name=l71 lab=b3}
C {lab_pin.sym} 380 440 0 0 {name=l72 lab=gate}
C {lab_pin.sym} 420 470 0 0 {name=l73 lab=vin}
C {lab_pin.sym} 420 440 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M17 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, <= 200 ohm at ss_cold} 640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 410 0 0 {name=l75 lab=b4}
C {lab_pin.sym} 580 440 0 0 {name=l76 lab=gate}
C {lab_pin.sym} 620 470 0 0 {name=l77 lab=vin}
C {lab_pin.sym} 620 440 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=M18 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, <= 200 ohm at ss_cold} 840 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 410 0 0 {name=l79 lab=b5}
C {lab_pin.sym} 780 440 0 0 {name=l80 lab=gate}
C {lab_pin.sym} 820 470 0 0 {name=l81 lab=vin}
C {lab_pin.sym} 820 440 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=M19 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, <= 200 ohm at ss_cold} 1040 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 410 0 0 {name=l83 lab=b6}
C {lab_pin.sym} 980 440 0 0 {name=l84 lab=gate}
C {lab_pin.sym} 1020 470 0 0 {name=l85 lab=vin}
C {lab_pin.sym} 1020 440 0 0 {name=l86 lab=vss}
