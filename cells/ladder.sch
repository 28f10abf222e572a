v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=pd}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=pdb}
C {opin.sym} -600 -280 0 0 {name=p7 lab=t3}
C {opin.sym} -600 -260 0 0 {name=p8 lab=t5}
C {opin.sym} -600 -240 0 0 {name=p9 lab=t7}
C {opin.sym} -600 -220 0 0 {name=p10 lab=t9}
C {opin.sym} -600 -200 0 0 {name=p11 lab=t11}
C {opin.sym} -600 -180 0 0 {name=p12 lab=t13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=320u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 12 ohm tt; well at vdd} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=n0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vrefp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {9 ohm tt at 0.35 V} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=n16}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vrefn}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {375 ohm unit} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=n0}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=n1}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R2 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 780 30 0 0 {name=l12 lab=n2}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R3 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 1040 30 0 0 {name=l14 lab=t3}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R4 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=t3}
C {lab_pin.sym} 1300 30 0 0 {name=l16 lab=n4}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R5 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 1600 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -30 0 0 {name=l17 lab=n4}
C {lab_pin.sym} 1560 30 0 0 {name=l18 lab=t5}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=R6 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 1860 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=t5}
C {lab_pin.sym} 1820 30 0 0 {name=l20 lab=n6}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R7 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 190 0 0 {name=l21 lab=n6}
C {lab_pin.sym} 0 250 0 0 {name=l22 lab=t7}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=R8 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 300 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 190 0 0 {name=l23 lab=t7}
C {lab_pin.sym} 260 250 0 0 {name=l24 lab=n8}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=R9 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 190 0 0 {name=l25 lab=n8}
C {lab_pin.sym} 520 250 0 0 {name=l26 lab=t9}
C {sg13g2_pr/rppd.sym} 780 220 0 0 {name=R10 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 820 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 190 0 0 {name=l27 lab=t9}
C {lab_pin.sym} 780 250 0 0 {name=l28 lab=n10}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=R11 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 1080 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 190 0 0 {name=l29 lab=n10}
C {lab_pin.sym} 1040 250 0 0 {name=l30 lab=t11}
C {sg13g2_pr/rppd.sym} 1300 220 0 0 {name=R12 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 1340 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 190 0 0 {name=l31 lab=t11}
C {lab_pin.sym} 1300 250 0 0 {name=l32 lab=n12}
C {sg13g2_pr/rppd.sym} 1560 220 0 0 {name=R13 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 1600 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 190 0 0 {name=l33 lab=n12}
C {lab_pin.sym} 1560 250 0 0 {name=l34 lab=t13}
C {sg13g2_pr/rppd.sym} 1820 220 0 0 {name=R14 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 1860 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 190 0 0 {name=l35 lab=t13}
C {lab_pin.sym} 1820 250 0 0 {name=l36 lab=n14}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R15 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 410 0 0 {name=l37 lab=n14}
C {lab_pin.sym} 0 470 0 0 {name=l38 lab=n15}
C {sg13g2_pr/rppd.sym} 260 440 0 0 {name=R16 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit} 300 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 410 0 0 {name=l39 lab=n15}
C {lab_pin.sym} 260 470 0 0 {name=l40 lab=n16}
C {sg13g2_pr/cap_cmim.sym} 520 440 0 0 {name=C3 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
T {1.5 pF against kickback} 560 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 410 0 0 {name=l41 lab=t3}
C {lab_pin.sym} 520 470 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 440 0 0 {name=C5 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
T {decoupling} 820 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 410 0 0 {name=l43 lab=t5}
C {lab_pin.sym} 780 470 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 440 0 0 {name=C7 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
T {decoupling} 1080 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 410 0 0 {name=l45 lab=t7}
C {lab_pin.sym} 1040 470 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 440 0 0 {name=C9 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
T {decoupling} 1340 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 410 0 0 {name=l47 lab=t9}
C {lab_pin.sym} 1300 470 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 440 0 0 {name=C11 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
T {decoupling} 1600 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 410 0 0 {name=l49 lab=t11}
C {lab_pin.sym} 1560 470 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 440 0 0 {name=C13 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
T {decoupling} 1860 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 410 0 0 {name=l51 lab=t13}
C {lab_pin.sym} 1820 470 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF pin decoupling, dac reference edges} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l53 lab=vrefp}
C {lab_pin.sym} 0 630 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 600 0 0 {name=CN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF pin decoupling} 300 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 570 0 0 {name=l55 lab=vrefn}
C {lab_pin.sym} 260 630 0 0 {name=l56 lab=vss}
