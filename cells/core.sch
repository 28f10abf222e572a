v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=sumn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=otap}
C {opin.sym} -400 -300 0 0 {name=p6 lab=otan}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=outn}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=cmc}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=yp}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=yn}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=vrefn}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=vcm}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=bcfp}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=bcfn}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=bp1}
C {iopin.sym} -400 -80 0 0 {name=p17 lab=bp2}
C {iopin.sym} -400 -60 0 0 {name=p18 lab=bp3}
C {iopin.sym} -400 -40 0 0 {name=p19 lab=bp4}
C {iopin.sym} -400 -20 0 0 {name=p20 lab=bp5}
C {iopin.sym} -400 0 0 0 {name=p21 lab=bp6}
C {iopin.sym} -400 20 0 0 {name=p22 lab=bn1}
C {iopin.sym} -400 40 0 0 {name=p23 lab=bn2}
C {iopin.sym} -400 60 0 0 {name=p24 lab=bn3}
C {iopin.sym} -400 80 0 0 {name=p25 lab=bn4}
C {iopin.sym} -400 100 0 0 {name=p26 lab=bn5}
C {iopin.sym} -400 120 0 0 {name=p27 lab=bn6}
C {ipin.sym} -400 140 0 0 {name=p28 lab=p1}
C {ipin.sym} -400 160 0 0 {name=p29 lab=p1b}
C {ipin.sym} -400 180 0 0 {name=p30 lab=p1a}
C {ipin.sym} -400 200 0 0 {name=p31 lab=p2d}
C {ipin.sym} -400 220 0 0 {name=p32 lab=p2db}
C {ipin.sym} -400 240 0 0 {name=p33 lab=init}
C {ipin.sym} -400 260 0 0 {name=p34 lab=initb}
C {ipin.sym} -400 280 0 0 {name=p35 lab=trim0}
C {ipin.sym} -400 300 0 0 {name=p36 lab=trim1}
C {ipin.sym} -400 320 0 0 {name=p37 lab=trim2}
C {ipin.sym} -400 340 0 0 {name=p38 lab=trim3}
C {ipin.sym} -400 360 0 0 {name=p39 lab=trim4}
C {iopin.sym} -400 380 0 0 {name=p40 lab=ibota}
C {iopin.sym} -400 400 0 0 {name=p41 lab=ibcmfb}
C {ipin.sym} -400 420 0 0 {name=p42 lab=pd}
C {ipin.sym} -400 440 0 0 {name=p43 lab=pdb}
C {opin.sym} -400 460 0 0 {name=p44 lab=cmd}
C {ipin.sym} -400 480 0 0 {name=p45 lab=cmdin}
T {otap, otan and cmdin are joined outside, so the loop testbench can break the loop} -380 520 0 0 0.2 0.2 {}
C {caparray.sym} 0 0 0 0 {name=xarray}
N -100.0 0.0 -140.0 0.0 {lab=vdd}
C {lab_pin.sym} -140.0 0.0 0 0 {name=l1 lab=vdd}
N -100.0 20.0 -140.0 20.0 {lab=vss}
C {lab_pin.sym} -140.0 20.0 0 0 {name=l2 lab=vss}
N -100.0 40.0 -140.0 40.0 {lab=vrefn}
C {lab_pin.sym} -140.0 40.0 0 0 {name=l3 lab=vrefn}
N -100.0 60.0 -140.0 60.0 {lab=bcfp}
C {lab_pin.sym} -140.0 60.0 0 0 {name=l4 lab=bcfp}
N -100.0 80.0 -140.0 80.0 {lab=bcfn}
C {lab_pin.sym} -140.0 80.0 0 0 {name=l5 lab=bcfn}
N -100.0 100.0 -140.0 100.0 {lab=bp1}
C {lab_pin.sym} -140.0 100.0 0 0 {name=l6 lab=bp1}
N -100.0 120.0 -140.0 120.0 {lab=bp2}
C {lab_pin.sym} -140.0 120.0 0 0 {name=l7 lab=bp2}
N -100.0 140.0 -140.0 140.0 {lab=bp3}
C {lab_pin.sym} -140.0 140.0 0 0 {name=l8 lab=bp3}
N -100.0 160.0 -140.0 160.0 {lab=bp4}
C {lab_pin.sym} -140.0 160.0 0 0 {name=l9 lab=bp4}
N -100.0 180.0 -140.0 180.0 {lab=bp5}
C {lab_pin.sym} -140.0 180.0 0 0 {name=l10 lab=bp5}
N -100.0 200.0 -140.0 200.0 {lab=bp6}
C {lab_pin.sym} -140.0 200.0 0 0 {name=l11 lab=bp6}
N -100.0 220.0 -140.0 220.0 {lab=bn1}
C {lab_pin.sym} -140.0 220.0 0 0 {name=l12 lab=bn1}
N -100.0 240.0 -140.0 240.0 {lab=bn2}
C {lab_pin.sym} -140.0 240.0 0 0 {name=l13 lab=bn2}
N -100.0 260.0 -140.0 260.0 {lab=bn3}
C {lab_pin.sym} -140.0 260.0 0 0 {name=l14 lab=bn3}
N -100.0 280.0 -140.0 280.0 {lab=bn4}
C {lab_pin.sym} -140.0 280.0 0 0 {name=l15 lab=bn4}
N -100.0 300.0 -140.0 300.0 {lab=bn5}
C {lab_pin.sym} -140.0 300.0 0 0 {name=l16 lab=bn5}
N -100.0 320.0 -140.0 320.0 {lab=bn6}
C {lab_pin.sym} -140.0 320.0 0 0 {name=l17 lab=bn6}
N 100.0 80.0 140.0 80.0 {lab=p1}
C {lab_pin.sym} 140.0 80.0 0 1 {name=l18 lab=p1}
N 100.0 100.0 140.0 100.0 {lab=p1b}
C {lab_pin.sym} 140.0 100.0 0 1 {name=l19 lab=p1b}
N 100.0 120.0 140.0 120.0 {lab=p1a}
C {lab_pin.sym} 140.0 120.0 0 1 {name=l20 lab=p1a}
N 100.0 140.0 140.0 140.0 {lab=p2d}
C {lab_pin.sym} 140.0 140.0 0 1 {name=l21 lab=p2d}
N 100.0 160.0 140.0 160.0 {lab=p2db}
C {lab_pin.sym} 140.0 160.0 0 1 {name=l22 lab=p2db}
C {ota.sym} 400 -100 0 0 {name=xota}
N 320.0 -170.0 280.0 -170.0 {lab=vdd}
C {lab_pin.sym} 280.0 -170.0 0 0 {name=l23 lab=vdd}
N 320.0 -150.0 280.0 -150.0 {lab=vss}
C {lab_pin.sym} 280.0 -150.0 0 0 {name=l24 lab=vss}
N 480.0 -170.0 520.0 -170.0 {lab=otap}
C {lab_pin.sym} 520.0 -170.0 0 1 {name=l25 lab=otap}
N 480.0 -150.0 520.0 -150.0 {lab=otan}
C {lab_pin.sym} 520.0 -150.0 0 1 {name=l26 lab=otan}
N 320.0 -70.0 280.0 -70.0 {lab=ibota}
C {lab_pin.sym} 280.0 -70.0 0 0 {name=l27 lab=ibota}
N 320.0 -50.0 280.0 -50.0 {lab=pd}
C {lab_pin.sym} 280.0 -50.0 0 0 {name=l28 lab=pd}
N 320.0 -30.0 280.0 -30.0 {lab=pdb}
C {lab_pin.sym} 280.0 -30.0 0 0 {name=l29 lab=pdb}
N 480.0 -130.0 520.0 -130.0 {lab=cmd}
C {lab_pin.sym} 520.0 -130.0 0 1 {name=l30 lab=cmd}
N 480.0 -110.0 520.0 -110.0 {lab=cmdin}
C {lab_pin.sym} 520.0 -110.0 0 1 {name=l31 lab=cmdin}
N 480.0 -90.0 520.0 -90.0 {lab=p1}
C {lab_pin.sym} 520.0 -90.0 0 1 {name=l32 lab=p1}
N 480.0 -70.0 520.0 -70.0 {lab=p1b}
C {lab_pin.sym} 520.0 -70.0 0 1 {name=l33 lab=p1b}
C {cmfb.sym} 700 -20 0 0 {name=xcmfb}
N 620.0 -150.0 580.0 -150.0 {lab=vdd}
C {lab_pin.sym} 580.0 -150.0 0 0 {name=l34 lab=vdd}
N 620.0 -130.0 580.0 -130.0 {lab=vss}
C {lab_pin.sym} 580.0 -130.0 0 0 {name=l35 lab=vss}
N 620.0 -70.0 580.0 -70.0 {lab=vcm}
C {lab_pin.sym} 580.0 -70.0 0 0 {name=l36 lab=vcm}
N 620.0 -50.0 580.0 -50.0 {lab=p1}
C {lab_pin.sym} 580.0 -50.0 0 0 {name=l37 lab=p1}
N 620.0 -30.0 580.0 -30.0 {lab=p1b}
C {lab_pin.sym} 580.0 -30.0 0 0 {name=l38 lab=p1b}
N 620.0 -10.0 580.0 -10.0 {lab=p2d}
C {lab_pin.sym} 580.0 -10.0 0 0 {name=l39 lab=p2d}
N 620.0 10.0 580.0 10.0 {lab=p2db}
C {lab_pin.sym} 580.0 10.0 0 0 {name=l40 lab=p2db}
N 620.0 30.0 580.0 30.0 {lab=init}
C {lab_pin.sym} 580.0 30.0 0 0 {name=l41 lab=init}
N 620.0 50.0 580.0 50.0 {lab=initb}
C {lab_pin.sym} 580.0 50.0 0 0 {name=l42 lab=initb}
N 620.0 70.0 580.0 70.0 {lab=ibcmfb}
C {lab_pin.sym} 580.0 70.0 0 0 {name=l43 lab=ibcmfb}
N 620.0 90.0 580.0 90.0 {lab=pd}
C {lab_pin.sym} 580.0 90.0 0 0 {name=l44 lab=pd}
N 620.0 110.0 580.0 110.0 {lab=pdb}
C {lab_pin.sym} 580.0 110.0 0 0 {name=l45 lab=pdb}
C {trimarray.sym} 700 300 0 0 {name=xtrim}
N 600.0 300.0 560.0 300.0 {lab=vdd}
C {lab_pin.sym} 560.0 300.0 0 0 {name=l46 lab=vdd}
N 600.0 320.0 560.0 320.0 {lab=vss}
C {lab_pin.sym} 560.0 320.0 0 0 {name=l47 lab=vss}
N 800.0 300.0 840.0 300.0 {lab=outp}
C {lab_pin.sym} 840.0 300.0 0 1 {name=l48 lab=outp}
N 800.0 320.0 840.0 320.0 {lab=outn}
C {lab_pin.sym} 840.0 320.0 0 1 {name=l49 lab=outn}
N 600.0 340.0 560.0 340.0 {lab=vcm}
C {lab_pin.sym} 560.0 340.0 0 0 {name=l50 lab=vcm}
N 600.0 360.0 560.0 360.0 {lab=p1}
C {lab_pin.sym} 560.0 360.0 0 0 {name=l51 lab=p1}
N 600.0 380.0 560.0 380.0 {lab=p1b}
C {lab_pin.sym} 560.0 380.0 0 0 {name=l52 lab=p1b}
N 600.0 400.0 560.0 400.0 {lab=trim0}
C {lab_pin.sym} 560.0 400.0 0 0 {name=l53 lab=trim0}
N 600.0 420.0 560.0 420.0 {lab=trim1}
C {lab_pin.sym} 560.0 420.0 0 0 {name=l54 lab=trim1}
N 600.0 440.0 560.0 440.0 {lab=trim2}
C {lab_pin.sym} 560.0 440.0 0 0 {name=l55 lab=trim2}
N 600.0 460.0 560.0 460.0 {lab=trim3}
C {lab_pin.sym} 560.0 460.0 0 0 {name=l56 lab=trim3}
N 600.0 480.0 560.0 480.0 {lab=trim4}
C {lab_pin.sym} 560.0 480.0 0 0 {name=l57 lab=trim4}
N 800.0 380.0 840.0 380.0 {lab=yp}
C {lab_pin.sym} 840.0 380.0 0 1 {name=l58 lab=yp}
N 800.0 400.0 840.0 400.0 {lab=yn}
C {lab_pin.sym} 840.0 400.0 0 1 {name=l59 lab=yn}
N 100 0 200 0 {lab=sump}
N 200 0 200 -110 {lab=sump}
N 200 -110 320 -110 {lab=sump}
N 100 20 220 20 {lab=sumn}
N 220 20 220 -130 {lab=sumn}
N 220 -130 320 -130 {lab=sumn}
N 800 340 900 340 {lab=sump}
N 900 340 900 520 {lab=sump}
N 900 520 200 520 {lab=sump}
N 200 520 200 0 {lab=sump}
N 800 360 880 360 {lab=sumn}
N 880 360 880 540 {lab=sumn}
N 880 540 220 540 {lab=sumn}
N 220 540 220 20 {lab=sumn}
C {lab_pin.sym} 200 -60 0 0 {name=l60 lab=sump}
C {lab_pin.sym} 220 -130 0 0 {name=l61 lab=sumn}
N 780 -150 800 -150 {lab=cmc}
N 800 -150 800 -220 {lab=cmc}
N 800 -220 300 -220 {lab=cmc}
N 300 -220 300 -90 {lab=cmc}
N 300 -90 320 -90 {lab=cmc}
C {lab_pin.sym} 800 -220 0 1 {name=l62 lab=cmc}
N 100 40 160 40 {lab=outp}
N 160 40 160 260 {lab=outp}
N 160 260 560 260 {lab=outp}
N 560 260 560 -110 {lab=outp}
N 560 -110 620 -110 {lab=outp}
N 100 60 180 60 {lab=outn}
N 180 60 180 240 {lab=outn}
N 180 240 540 240 {lab=outn}
N 540 240 540 -90 {lab=outn}
N 540 -90 620 -90 {lab=outn}
C {lab_pin.sym} 560 260 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 540 240 0 1 {name=l64 lab=outn}
