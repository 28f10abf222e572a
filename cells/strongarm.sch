v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=refp}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=refn}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=clk}
C {opin.sym} -600 -260 0 0 {name=p8 lab=outp}
C {opin.sym} -600 -240 0 0 {name=p9 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u x 0.5u: offset area, conducts at 0.44 V} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=heldinp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=heldinn}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=heldrefp}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=dp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=heldrefn}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch, 0.78 um2 for offset} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=lp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ln}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M5} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=ln}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=lp}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=dn}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch pull-up} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 250 0 0 {name=l25 lab=lp}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=ln}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M7} 300 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 250 0 0 {name=l29 lab=ln}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=lp}
C {lab_pin.sym} 280 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak tail: slow edge, less kickback} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 540 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 820 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 250 0 0 {name=l37 lab=lp}
C {lab_pin.sym} 760 220 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 800 190 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 1080 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 250 0 0 {name=l41 lab=ln}
C {lab_pin.sym} 1020 220 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1060 190 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset, removes hysteresis} 1340 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 250 0 0 {name=l45 lab=dp}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1320 190 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset, removes hysteresis} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=dn}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 410 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {return-to-zero output} 300 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 470 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 240 440 0 0 {name=l54 lab=lp}
C {lab_pin.sym} 280 410 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min logic} 560 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 410 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 500 440 0 0 {name=l58 lab=lp}
C {lab_pin.sym} 540 470 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {return-to-zero output} 820 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 470 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 760 440 0 0 {name=l62 lab=ln}
C {lab_pin.sym} 800 410 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 800 440 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min logic} 1080 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 410 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 1020 440 0 0 {name=l66 lab=ln}
C {lab_pin.sym} 1060 470 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 440 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch clock} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l69 lab=clkb}
C {lab_pin.sym} -20 660 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 20 690 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l73 lab=clkb}
C {lab_pin.sym} 240 660 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 280 630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M20 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {held input, opens as clk rises; 0.3u for a lower threshold at mid-rail, 0.8 ns with 50 fF at ss_cold; wider loads the stage output (next stage) for little gain} 560 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 630 0 0 {name=l77 lab=inp}
C {lab_pin.sym} 500 660 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 540 690 0 0 {name=l79 lab=heldinp}
C {lab_pin.sym} 540 660 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=M21 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transmission gate over 0.35 to 0.85 V; twice M20 for the hole mobility} 820 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 690 0 0 {name=l81 lab=heldinp}
C {lab_pin.sym} 760 660 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 800 630 0 0 {name=l83 lab=inp}
C {lab_pin.sym} 800 660 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=M22 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M20} 1080 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 630 0 0 {name=l85 lab=inn}
C {lab_pin.sym} 1020 660 0 0 {name=l86 lab=clkb}
C {lab_pin.sym} 1060 690 0 0 {name=l87 lab=heldinn}
C {lab_pin.sym} 1060 660 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=M23 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M21} 1340 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 690 0 0 {name=l89 lab=heldinn}
C {lab_pin.sym} 1280 660 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1320 630 0 0 {name=l91 lab=inn}
C {lab_pin.sym} 1320 660 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=M24 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M20} 1600 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 630 0 0 {name=l93 lab=refp}
C {lab_pin.sym} 1540 660 0 0 {name=l94 lab=clkb}
C {lab_pin.sym} 1580 690 0 0 {name=l95 lab=heldrefp}
C {lab_pin.sym} 1580 660 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 660 0 0 {name=M25 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M21} 1860 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 690 0 0 {name=l97 lab=heldrefp}
C {lab_pin.sym} 1800 660 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 1840 630 0 0 {name=l99 lab=refp}
C {lab_pin.sym} 1840 660 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 660 0 0 {name=M26 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M20} 2120 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 630 0 0 {name=l101 lab=refn}
C {lab_pin.sym} 2060 660 0 0 {name=l102 lab=clkb}
C {lab_pin.sym} 2100 690 0 0 {name=l103 lab=heldrefn}
C {lab_pin.sym} 2100 660 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 660 0 0 {name=M27 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M21} 2380 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 690 0 0 {name=l105 lab=heldrefn}
C {lab_pin.sym} 2320 660 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 2360 630 0 0 {name=l107 lab=refn}
C {lab_pin.sym} 2360 660 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=C1 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
T {50 fF, the gates sag about 0.1 V while deciding} 40 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 850 0 0 {name=l109 lab=heldinp}
C {lab_pin.sym} 0 910 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 880 0 0 {name=C2 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
T {matches C1} 300 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 850 0 0 {name=l111 lab=heldinn}
C {lab_pin.sym} 260 910 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=C3 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
T {matches C1} 560 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 850 0 0 {name=l113 lab=heldrefp}
C {lab_pin.sym} 520 910 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 880 0 0 {name=C4 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
T {matches C1} 820 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 850 0 0 {name=l115 lab=heldrefn}
C {lab_pin.sym} 780 910 0 0 {name=l116 lab=vss}
T {each pair decides on its own held inputs. as the tail falls, the gate at the higher input
draws more charge, which through a 200 ohm source moved the outer thresholds by over 30 mV
before any decision. neutralisation cancels only the drain coupling, and a preamplifier
would draw static current} 1100 810 0 0 0.2 0.2 {}
