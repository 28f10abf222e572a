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
T {otap, otan and cmdin are joined outside, so the loop testbench can break the loop} -380 510 0 0 0.2 0.2 {}
C {caparray.sym} 0 0 0 0 {name=xarray}
N -100.0 0.0 -140.0 0.0 {lab=vdd}
C {lab_pin.sym} -140.0 0.0 0 0 {name=l1 lab=vdd}
N -100.0 20.0 -140.0 20.0 {lab=vss}
C {lab_pin.sym} -140.0 20.0 0 0 {name=l2 lab=vss}
N 100.0 40.0 140.0 40.0 {lab=outp}
C {lab_pin.sym} 140.0 40.0 0 1 {name=l3 lab=outp}
N 100.0 60.0 140.0 60.0 {lab=outn}
C {lab_pin.sym} 140.0 60.0 0 1 {name=l4 lab=outn}
N -100.0 40.0 -140.0 40.0 {lab=vrefn}
C {lab_pin.sym} -140.0 40.0 0 0 {name=l5 lab=vrefn}
N -100.0 60.0 -140.0 60.0 {lab=bcfp}
C {lab_pin.sym} -140.0 60.0 0 0 {name=l6 lab=bcfp}
N -100.0 80.0 -140.0 80.0 {lab=bcfn}
C {lab_pin.sym} -140.0 80.0 0 0 {name=l7 lab=bcfn}
N -100.0 100.0 -140.0 100.0 {lab=bp1}
C {lab_pin.sym} -140.0 100.0 0 0 {name=l8 lab=bp1}
N -100.0 120.0 -140.0 120.0 {lab=bp2}
C {lab_pin.sym} -140.0 120.0 0 0 {name=l9 lab=bp2}
N -100.0 140.0 -140.0 140.0 {lab=bp3}
C {lab_pin.sym} -140.0 140.0 0 0 {name=l10 lab=bp3}
N -100.0 160.0 -140.0 160.0 {lab=bp4}
C {lab_pin.sym} -140.0 160.0 0 0 {name=l11 lab=bp4}
N -100.0 180.0 -140.0 180.0 {lab=bp5}
C {lab_pin.sym} -140.0 180.0 0 0 {name=l12 lab=bp5}
N -100.0 200.0 -140.0 200.0 {lab=bp6}
C {lab_pin.sym} -140.0 200.0 0 0 {name=l13 lab=bp6}
N -100.0 220.0 -140.0 220.0 {lab=bn1}
C {lab_pin.sym} -140.0 220.0 0 0 {name=l14 lab=bn1}
N -100.0 240.0 -140.0 240.0 {lab=bn2}
C {lab_pin.sym} -140.0 240.0 0 0 {name=l15 lab=bn2}
N -100.0 260.0 -140.0 260.0 {lab=bn3}
C {lab_pin.sym} -140.0 260.0 0 0 {name=l16 lab=bn3}
N -100.0 280.0 -140.0 280.0 {lab=bn4}
C {lab_pin.sym} -140.0 280.0 0 0 {name=l17 lab=bn4}
N -100.0 300.0 -140.0 300.0 {lab=bn5}
C {lab_pin.sym} -140.0 300.0 0 0 {name=l18 lab=bn5}
N -100.0 320.0 -140.0 320.0 {lab=bn6}
C {lab_pin.sym} -140.0 320.0 0 0 {name=l19 lab=bn6}
N 100.0 80.0 140.0 80.0 {lab=p1}
C {lab_pin.sym} 140.0 80.0 0 1 {name=l20 lab=p1}
N 100.0 100.0 140.0 100.0 {lab=p1b}
C {lab_pin.sym} 140.0 100.0 0 1 {name=l21 lab=p1b}
N 100.0 120.0 140.0 120.0 {lab=p1a}
C {lab_pin.sym} 140.0 120.0 0 1 {name=l22 lab=p1a}
N 100.0 140.0 140.0 140.0 {lab=p2d}
C {lab_pin.sym} 140.0 140.0 0 1 {name=l23 lab=p2d}
N 100.0 160.0 140.0 160.0 {lab=p2db}
C {lab_pin.sym} 140.0 160.0 0 1 {name=l24 lab=p2db}
C {ota.sym} 420 40 0 0 {name=xota}
N 340.0 -30.0 300.0 -30.0 {lab=vdd}
C {lab_pin.sym} 300.0 -30.0 0 0 {name=l25 lab=vdd}
N 340.0 -10.0 300.0 -10.0 {lab=vss}
C {lab_pin.sym} 300.0 -10.0 0 0 {name=l26 lab=vss}
N 340.0 50.0 300.0 50.0 {lab=cmc}
C {lab_pin.sym} 300.0 50.0 0 0 {name=l27 lab=cmc}
N 340.0 70.0 300.0 70.0 {lab=ibota}
C {lab_pin.sym} 300.0 70.0 0 0 {name=l28 lab=ibota}
N 340.0 90.0 300.0 90.0 {lab=pd}
C {lab_pin.sym} 300.0 90.0 0 0 {name=l29 lab=pd}
N 340.0 110.0 300.0 110.0 {lab=pdb}
C {lab_pin.sym} 300.0 110.0 0 0 {name=l30 lab=pdb}
N 500.0 10.0 540.0 10.0 {lab=cmd}
C {lab_pin.sym} 540.0 10.0 0 1 {name=l31 lab=cmd}
N 500.0 30.0 540.0 30.0 {lab=cmdin}
C {lab_pin.sym} 540.0 30.0 0 1 {name=l32 lab=cmdin}
N 500.0 50.0 540.0 50.0 {lab=p1}
C {lab_pin.sym} 540.0 50.0 0 1 {name=l33 lab=p1}
N 500.0 70.0 540.0 70.0 {lab=p1b}
C {lab_pin.sym} 540.0 70.0 0 1 {name=l34 lab=p1b}
C {cmfb.sym} 820 -20 0 0 {name=xcmfb}
N 740.0 -150.0 700.0 -150.0 {lab=vdd}
C {lab_pin.sym} 700.0 -150.0 0 0 {name=l35 lab=vdd}
N 740.0 -130.0 700.0 -130.0 {lab=vss}
C {lab_pin.sym} 700.0 -130.0 0 0 {name=l36 lab=vss}
N 740.0 -110.0 700.0 -110.0 {lab=outp}
C {lab_pin.sym} 700.0 -110.0 0 0 {name=l37 lab=outp}
N 740.0 -90.0 700.0 -90.0 {lab=outn}
C {lab_pin.sym} 700.0 -90.0 0 0 {name=l38 lab=outn}
N 740.0 -70.0 700.0 -70.0 {lab=vcm}
C {lab_pin.sym} 700.0 -70.0 0 0 {name=l39 lab=vcm}
N 900.0 -150.0 940.0 -150.0 {lab=cmc}
C {lab_pin.sym} 940.0 -150.0 0 1 {name=l40 lab=cmc}
N 740.0 -50.0 700.0 -50.0 {lab=p1}
C {lab_pin.sym} 700.0 -50.0 0 0 {name=l41 lab=p1}
N 740.0 -30.0 700.0 -30.0 {lab=p1b}
C {lab_pin.sym} 700.0 -30.0 0 0 {name=l42 lab=p1b}
N 740.0 -10.0 700.0 -10.0 {lab=p2d}
C {lab_pin.sym} 700.0 -10.0 0 0 {name=l43 lab=p2d}
N 740.0 10.0 700.0 10.0 {lab=p2db}
C {lab_pin.sym} 700.0 10.0 0 0 {name=l44 lab=p2db}
N 740.0 30.0 700.0 30.0 {lab=init}
C {lab_pin.sym} 700.0 30.0 0 0 {name=l45 lab=init}
N 740.0 50.0 700.0 50.0 {lab=initb}
C {lab_pin.sym} 700.0 50.0 0 0 {name=l46 lab=initb}
N 740.0 70.0 700.0 70.0 {lab=ibcmfb}
C {lab_pin.sym} 700.0 70.0 0 0 {name=l47 lab=ibcmfb}
N 740.0 90.0 700.0 90.0 {lab=pd}
C {lab_pin.sym} 700.0 90.0 0 0 {name=l48 lab=pd}
N 740.0 110.0 700.0 110.0 {lab=pdb}
C {lab_pin.sym} 700.0 110.0 0 0 {name=l49 lab=pdb}
C {trimarray.sym} 820 300 0 0 {name=xtrim}
N 720.0 300.0 680.0 300.0 {lab=vdd}
C {lab_pin.sym} 680.0 300.0 0 0 {name=l50 lab=vdd}
N 720.0 320.0 680.0 320.0 {lab=vss}
C {lab_pin.sym} 680.0 320.0 0 0 {name=l51 lab=vss}
N 920.0 300.0 960.0 300.0 {lab=outp}
C {lab_pin.sym} 960.0 300.0 0 1 {name=l52 lab=outp}
N 920.0 320.0 960.0 320.0 {lab=outn}
C {lab_pin.sym} 960.0 320.0 0 1 {name=l53 lab=outn}
N 920.0 340.0 960.0 340.0 {lab=sump}
C {lab_pin.sym} 960.0 340.0 0 1 {name=l54 lab=sump}
N 920.0 360.0 960.0 360.0 {lab=sumn}
C {lab_pin.sym} 960.0 360.0 0 1 {name=l55 lab=sumn}
N 720.0 340.0 680.0 340.0 {lab=vcm}
C {lab_pin.sym} 680.0 340.0 0 0 {name=l56 lab=vcm}
N 720.0 360.0 680.0 360.0 {lab=p1}
C {lab_pin.sym} 680.0 360.0 0 0 {name=l57 lab=p1}
N 720.0 380.0 680.0 380.0 {lab=p1b}
C {lab_pin.sym} 680.0 380.0 0 0 {name=l58 lab=p1b}
N 720.0 400.0 680.0 400.0 {lab=trim0}
C {lab_pin.sym} 680.0 400.0 0 0 {name=l59 lab=trim0}
N 720.0 420.0 680.0 420.0 {lab=trim1}
C {lab_pin.sym} 680.0 420.0 0 0 {name=l60 lab=trim1}
N 720.0 440.0 680.0 440.0 {lab=trim2}
C {lab_pin.sym} 680.0 440.0 0 0 {name=l61 lab=trim2}
N 720.0 460.0 680.0 460.0 {lab=trim3}
C {lab_pin.sym} 680.0 460.0 0 0 {name=l62 lab=trim3}
N 720.0 480.0 680.0 480.0 {lab=trim4}
C {lab_pin.sym} 680.0 480.0 0 0 {name=l63 lab=trim4}
N 920.0 380.0 960.0 380.0 {lab=yp}
C {lab_pin.sym} 960.0 380.0 0 1 {name=l64 lab=yp}
N 920.0 400.0 960.0 400.0 {lab=yn}
C {lab_pin.sym} 960.0 400.0 0 1 {name=l65 lab=yn}
N 100 0 180 0 {lab=sump}
N 180 0 180 40 {lab=sump}
N 180 40 280 40 {lab=sump}
N 280 40 280 30 {lab=sump}
N 280 30 340 30 {lab=sump}
N 100 20 140 20 {lab=sumn}
N 140 20 140 -20 {lab=sumn}
N 140 -20 240 -20 {lab=sumn}
N 240 -20 240 10 {lab=sumn}
N 240 10 340 10 {lab=sumn}
C {lab_pin.sym} 200 40 0 1 {name=l66 lab=sump}
C {lab_pin.sym} 200 -20 0 1 {name=l67 lab=sumn}
N 500 -30 580 -30 {lab=otap}
C {lab_pin.sym} 580 -30 0 1 {name=l68 lab=otap}
N 500 -10 580 -10 {lab=otan}
C {lab_pin.sym} 580 -10 0 1 {name=l69 lab=otan}
