v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p_vss lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p_sump lab=sump}
C {iopin.sym} -600 -340 0 0 {name=p_sumn lab=sumn}
C {iopin.sym} -600 -320 0 0 {name=p_outp lab=outp}
C {iopin.sym} -600 -300 0 0 {name=p_outn lab=outn}
C {ipin.sym} -600 -280 0 0 {name=p_vrefn lab=vrefn}
C {iopin.sym} -600 -260 0 0 {name=p_bcfp lab=bcfp}
C {iopin.sym} -600 -240 0 0 {name=p_bcfn lab=bcfn}
C {iopin.sym} -600 -220 0 0 {name=p_bp1 lab=bp1}
C {iopin.sym} -600 -200 0 0 {name=p_bp2 lab=bp2}
C {iopin.sym} -600 -180 0 0 {name=p_bp3 lab=bp3}
C {iopin.sym} -600 -160 0 0 {name=p_bp4 lab=bp4}
C {iopin.sym} -600 -140 0 0 {name=p_bp5 lab=bp5}
C {iopin.sym} -600 -120 0 0 {name=p_bp6 lab=bp6}
C {iopin.sym} -600 -100 0 0 {name=p_bn1 lab=bn1}
C {iopin.sym} -600 -80 0 0 {name=p_bn2 lab=bn2}
C {iopin.sym} -600 -60 0 0 {name=p_bn3 lab=bn3}
C {iopin.sym} -600 -40 0 0 {name=p_bn4 lab=bn4}
C {iopin.sym} -600 -20 0 0 {name=p_bn5 lab=bn5}
C {iopin.sym} -600 0 0 0 {name=p_bn6 lab=bn6}
C {ipin.sym} -600 20 0 0 {name=p_p1 lab=p1}
C {ipin.sym} -600 40 0 0 {name=p_p1b lab=p1b}
C {ipin.sym} -600 60 0 0 {name=p_p1a lab=p1a}
C {ipin.sym} -600 80 0 0 {name=p_p2d lab=p2d}
C {ipin.sym} -600 100 0 0 {name=p_p2db lab=p2db}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cfpa model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=sump}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=bcfp}
T {cf half, 125f unit} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=Cfpb model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=sump}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=bcfp}
T {cf half, 125f unit} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=Cdp1 model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=sump}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=bp1}
T {dac unit, kT/C sets 1p total} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=Cdp2 model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=sump}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=Cdp3 model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 lab=sump}
C {lab_pin.sym} 1040 30 0 1 {name=l10 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=Cdp4 model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l11 lab=sump}
C {lab_pin.sym} 1300 30 0 1 {name=l12 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=Cdp5 model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 1 {name=l13 lab=sump}
C {lab_pin.sym} 0 190 0 1 {name=l14 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 260 160 0 0 {name=Cdp6 model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 260 130 0 1 {name=l15 lab=sump}
C {lab_pin.sym} 260 190 0 1 {name=l16 lab=bp6}
C {sg13g2_pr/cap_cmim.sym} 520 160 0 0 {name=Cfna model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l17 lab=sumn}
C {lab_pin.sym} 520 190 0 1 {name=l18 lab=bcfn}
T {cf half, 125f unit} 560 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 160 0 0 {name=Cfnb model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 780 130 0 1 {name=l19 lab=sumn}
C {lab_pin.sym} 780 190 0 1 {name=l20 lab=bcfn}
T {cf half, 125f unit} 820 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 160 0 0 {name=Cdn1 model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 130 0 1 {name=l21 lab=sumn}
C {lab_pin.sym} 1040 190 0 1 {name=l22 lab=bn1}
T {dac unit, kT/C sets 1p total} 1080 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 160 0 0 {name=Cdn2 model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 130 0 1 {name=l23 lab=sumn}
C {lab_pin.sym} 1300 190 0 1 {name=l24 lab=bn2}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=Cdn3 model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l25 lab=sumn}
C {lab_pin.sym} 0 350 0 1 {name=l26 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} 260 320 0 0 {name=Cdn4 model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 260 290 0 1 {name=l27 lab=sumn}
C {lab_pin.sym} 260 350 0 1 {name=l28 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=Cdn5 model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l29 lab=sumn}
C {lab_pin.sym} 520 350 0 1 {name=l30 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 780 320 0 0 {name=Cdn6 model=cap_cmim w=9.13u l=9.13u m=1 spiceprefix=X}
C {lab_pin.sym} 780 290 0 1 {name=l31 lab=sumn}
C {lab_pin.sym} 780 350 0 1 {name=l32 lab=bn6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=Mtopp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=sump}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=p1a}
C {lab_pin.sym} 1060 350 0 1 {name=l35 lab=vrefn}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=vss}
T {top plate at 0.35 V, nmos only} 1080 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=Mcfnp l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l37 lab=bcfp}
C {lab_pin.sym} 1280 320 0 0 {name=l38 lab=p2d}
C {lab_pin.sym} 1320 350 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 1320 320 0 1 {name=l40 lab=vss}
T {tg, long L closes 0.6 V dead band} 1340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=Mcfpp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l41 lab=outp}
C {lab_pin.sym} -20 480 0 0 {name=l42 lab=p2db}
C {lab_pin.sym} 20 510 0 1 {name=l43 lab=bcfp}
C {lab_pin.sym} 20 480 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=Mtopn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l45 lab=sumn}
C {lab_pin.sym} 240 480 0 0 {name=l46 lab=p1a}
C {lab_pin.sym} 280 510 0 1 {name=l47 lab=vrefn}
C {lab_pin.sym} 280 480 0 1 {name=l48 lab=vss}
T {top plate at 0.35 V, nmos only} 300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=Mcfnn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l49 lab=bcfn}
C {lab_pin.sym} 500 480 0 0 {name=l50 lab=p2d}
C {lab_pin.sym} 540 510 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 540 480 0 1 {name=l52 lab=vss}
T {tg, long L closes 0.6 V dead band} 560 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=Mcfpn l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 760 480 0 0 {name=l54 lab=p2db}
C {lab_pin.sym} 800 510 0 1 {name=l55 lab=bcfn}
C {lab_pin.sym} 800 480 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=Mrstn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 1020 480 0 0 {name=l58 lab=p1}
C {lab_pin.sym} 1060 510 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 1060 480 0 1 {name=l60 lab=vss}
T {output reset tg} 1080 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 480 0 0 {name=Mrstp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 1280 480 0 0 {name=l62 lab=p1b}
C {lab_pin.sym} 1320 510 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 1320 480 0 1 {name=l64 lab=vdd}
