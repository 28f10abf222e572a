v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=pd}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=pdb}
C {opin.sym} -300 -320 0 0 {name=p5 lab=ib1}
C {opin.sym} -300 -300 0 0 {name=p6 lab=ib2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode, l 2u against vds mismatch} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4x m1 sets gm = 1/r} 240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=nr}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=0.5u l=29.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets 10u at tt} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low vsg for 1.14 v headroom} 640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches m3} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1 copy of m1, 10u} 1040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=ib1}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1 copy of m1, 10u} 1240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=ib2}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd: nmos gates to vss} 1440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 1380 0 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd: pmos gates to vdd} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} -20 220 0 0 {name=l33 lab=pdb}
C {lab_pin.sym} 20 220 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts start-up path in pd} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 190 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 220 250 0 0 {name=l36 lab=start}
C {lab_pin.sym} 180 220 0 0 {name=l37 lab=pd}
C {lab_pin.sym} 220 220 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=M10 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, l 2u: off once nbias is up} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 190 0 0 {name=l39 lab=start}
C {lab_pin.sym} 420 250 0 0 {name=l40 lab=kick}
C {lab_pin.sym} 380 220 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 420 220 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears kick once running} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 0 {name=l43 lab=kick}
C {lab_pin.sym} 580 220 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 620 250 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 620 220 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick low in pd} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 190 0 0 {name=l47 lab=kick}
C {lab_pin.sym} 780 220 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 820 250 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 820 220 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up injector, off once running} 1040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 190 0 0 {name=l51 lab=pbias}
C {lab_pin.sym} 980 220 0 0 {name=l52 lab=kick}
C {lab_pin.sym} 1020 250 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 1020 220 0 0 {name=l54 lab=vss}
