# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

# devices: name, type, w, l (um), ng, m, nets (mos: d g s, cap: top bottom, rppd: a b)
set devices {
  xarray.XCfpa     cmim 9.13  9.13  1   1   {sump bcfp}
  xarray.XCfpb     cmim 9.13  9.13  1   1   {sump bcfp}
  xarray.XCdp1     cmim 9.13  9.13  1   1   {sump bp1}
  xarray.XCdp2     cmim 9.13  9.13  1   1   {sump bp2}
  xarray.XCdp3     cmim 9.13  9.13  1   1   {sump bp3}
  xarray.XCdp4     cmim 9.13  9.13  1   1   {sump bp4}
  xarray.XCdp5     cmim 9.13  9.13  1   1   {sump bp5}
  xarray.XCdp6     cmim 9.13  9.13  1   1   {sump bp6}
  xarray.XCfna     cmim 9.13  9.13  1   1   {sumn bcfn}
  xarray.XCfnb     cmim 9.13  9.13  1   1   {sumn bcfn}
  xarray.XCdn1     cmim 9.13  9.13  1   1   {sumn bn1}
  xarray.XCdn2     cmim 9.13  9.13  1   1   {sumn bn2}
  xarray.XCdn3     cmim 9.13  9.13  1   1   {sumn bn3}
  xarray.XCdn4     cmim 9.13  9.13  1   1   {sumn bn4}
  xarray.XCdn5     cmim 9.13  9.13  1   1   {sumn bn5}
  xarray.XCdn6     cmim 9.13  9.13  1   1   {sumn bn6}
  xarray.XMtopp    nmos 4     0.13  1   1   {sump p1a vrefn}
  xarray.XMcfnp    nmos 2     0.3   1   1   {bcfp p2d outp}
  xarray.XMcfpp    pmos 4     0.3   1   1   {bcfp p2db outp}
  xarray.XMtopn    nmos 4     0.13  1   1   {sumn p1a vrefn}
  xarray.XMcfnn    nmos 2     0.3   1   1   {bcfn p2d outn}
  xarray.XMcfpn    pmos 4     0.3   1   1   {bcfn p2db outn}
  xarray.XMrstn    nmos 1     0.3   1   1   {outp p1 outn}
  xarray.XMrstp    pmos 2     0.3   1   1   {outp p1b outn}
  xota.XMB0        pmos 2     0.5   1   2   {ibota ibota vdd}
  xota.XMB1        pmos 2     0.5   1   12  {xota_vbn ibota vdd}
  xota.XMB2        nmos 6     4     1   12  {xota_vbn xota_vbn vss}
  xota.XMB3        pmos 2     0.5   1   1   {xota_vcn ibota vdd}
  xota.XMB4        nmos 0.6   2     1   1   {xota_vcn xota_vcn vss}
  xota.XMB5        nmos 6     4     1   1   {xota_vcp xota_vbn vss}
  xota.XMB6        pmos 1     1.5   1   1   {xota_vcp xota_vcp vdd}
  xota.XMT         pmos 2     0.5   1   8   {xota_tail ibota vdd}
  xota.XM1         pmos 30    0.5   6   1   {xota_fp sumn xota_tail}
  xota.XM2         pmos 30    0.5   6   1   {xota_fn sump xota_tail}
  xota.XM3         nmos 6     4     1   6   {xota_fp xota_vbn vss}
  xota.XM4         nmos 6     4     1   6   {xota_fn xota_vbn vss}
  xota.XM5         nmos 12    1     1   1   {xota_gp xota_vcn xota_fp}
  xota.XM6         nmos 12    1     1   1   {xota_gn xota_vcn xota_fn}
  xota.XM7         pmos 6     0.5   1   1   {xota_gp xota_vcp xota_tp}
  xota.XM8         pmos 6     0.5   1   1   {xota_gn xota_vcp xota_tn}
  xota.XM9         pmos 4     1     1   2   {xota_tp cmdin vdd}
  xota.XM10        pmos 4     1     1   2   {xota_tn cmdin vdd}
  xota.XM11        nmos 6     4     1   2   {xota_cms xota_vbn vss}
  xota.XM12        nmos 2     0.5   1   1   {xota_cmx xota_gp xota_cms}
  xota.XM13        nmos 2     0.5   1   1   {xota_cmx xota_gn xota_cms}
  xota.XM14        nmos 2     0.5   1   2   {cmd xota_vref xota_cms}
  xota.XM15        pmos 4     1     1   1   {cmd cmd vdd}
  xota.XM29        pmos 4     1     1   1   {xota_cmx xota_cmx vdd}
  xota.XM16        nmos 6     4     1   2   {xota_vref xota_vbn vss}
  xota.XM17        pmos 4     0.35  2   1   {xota_vref xota_vref vdd}
  xota.XM18        pmos 36    0.35  18  1   {otap xota_gp vdd}
  xota.XM19        pmos 36    0.35  18  1   {otan xota_gn vdd}
  xota.XM20        nmos 20    0.8   10  1   {otap cmc vss}
  xota.XM21        nmos 20    0.8   10  1   {otan cmc vss}
  xota.XR1         rppd 0.5   7     1   1   {xota_gp xota_zp}
  xota.XR2         rppd 0.5   7     1   1   {xota_gn xota_zn}
  xota.XC1         cmim 14.8  14.8  1   1   {xota_zp otap}
  xota.XC2         cmim 14.8  14.8  1   1   {xota_zn otan}
  xota.XM22        pmos 0.5   0.13  1   1   {ibota pdb vdd}
  xota.XM23        pmos 0.5   0.13  1   1   {xota_vcp pdb vdd}
  xota.XM24        pmos 0.5   0.13  1   1   {cmd pdb vdd}
  xota.XM25        pmos 0.5   0.13  1   1   {xota_gp pdb vdd}
  xota.XM26        pmos 0.5   0.13  1   1   {xota_gn pdb vdd}
  xota.XM27        nmos 0.5   0.13  1   1   {xota_vbn pd vss}
  xota.XM28        nmos 0.5   0.13  1   1   {xota_vcn pd vss}
  xota.XM30        nmos 1     0.3   1   1   {xota_gp p1 xota_gn}
  xota.XM31        pmos 2     0.3   1   1   {xota_gn p1b xota_gp}
  xcmfb.XMR0       pmos 2     0.5   1   2   {ibcmfb ibcmfb vdd}
  xcmfb.XMR1       pmos 2     0.5   1   2   {xcmfb_vrep ibcmfb vdd}
  xcmfb.XMR2       nmos 1.85  0.8   1   1   {xcmfb_vrep xcmfb_vrep vss}
  xcmfb.XMR3       pmos 0.5   0.13  1   1   {ibcmfb pdb vdd}
  xcmfb.XMR4       nmos 0.5   0.13  1   1   {xcmfb_vrep pd vss}
  xcmfb.XCS1       cmim 5.8   5.8   1   1   {outp cmc}
  xcmfb.XCS2       cmim 5.8   5.8   1   1   {outn cmc}
  xcmfb.XCR1       cmim 5.8   5.8   1   1   {xcmfb_ap xcmfb_crb}
  xcmfb.XCR2       cmim 5.8   5.8   1   1   {xcmfb_an xcmfb_crb}
  xcmfb.XMS0       nmos 0.5   0.3   1   1   {outp p2d xcmfb_ap}
  xcmfb.XMS1       pmos 1     0.3   1   1   {xcmfb_ap p2db outp}
  xcmfb.XMS2       nmos 0.5   0.3   1   1   {outn p2d xcmfb_an}
  xcmfb.XMS3       pmos 1     0.3   1   1   {xcmfb_an p2db outn}
  xcmfb.XMS4       nmos 0.5   0.3   1   1   {cmc p2d xcmfb_crb}
  xcmfb.XMS5       nmos 0.5   0.3   1   1   {vcm p1 xcmfb_ap}
  xcmfb.XMS6       pmos 1     0.3   1   1   {xcmfb_ap p1b vcm}
  xcmfb.XMS7       nmos 0.5   0.3   1   1   {vcm p1 xcmfb_an}
  xcmfb.XMS8       pmos 1     0.3   1   1   {xcmfb_an p1b vcm}
  xcmfb.XMS9       nmos 0.5   0.3   1   1   {xcmfb_vrep p1 xcmfb_crb}
  xcmfb.XMI0       nmos 8     0.3   1   1   {vcm init outp}
  xcmfb.XMI1       pmos 16    0.3   1   1   {outp initb vcm}
  xcmfb.XMI2       nmos 8     0.3   1   1   {vcm init outn}
  xcmfb.XMI3       pmos 16    0.3   1   1   {outn initb vcm}
  xcmfb.XMI4       nmos 0.5   0.3   1   1   {xcmfb_vrep init cmc}
  xtrim.XCap       cmim 3.65  3.65  1   1   {outp yp}
  xtrim.XCbp       cmim 20    20    1   1   {yp vss}
  xtrim.XMrypn     nmos 0.5   0.5   1   1   {yp p1 vcm}
  xtrim.XMrypp     pmos 1     0.5   1   1   {yp p1b vcm}
  xtrim.XCan       cmim 3.65  3.65  1   1   {outn yn}
  xtrim.XCbn       cmim 20    20    1   1   {yn vss}
  xtrim.XMrynn     nmos 0.5   0.5   1   1   {yn p1 vcm}
  xtrim.XMrynp     pmos 1     0.5   1   1   {yn p1b vcm}
  xtrim.XMinv0p    pmos 0.6   0.13  1   1   {xtrim_trimb0 trim0 vdd}
  xtrim.XMinv0n    nmos 0.3   0.13  1   1   {xtrim_trimb0 trim0 vss}
  xtrim.XMinv1p    pmos 0.6   0.13  1   1   {xtrim_trimb1 trim1 vdd}
  xtrim.XMinv1n    nmos 0.3   0.13  1   1   {xtrim_trimb1 trim1 vss}
  xtrim.XMinv2p    pmos 0.6   0.13  1   1   {xtrim_trimb2 trim2 vdd}
  xtrim.XMinv2n    nmos 0.3   0.13  1   1   {xtrim_trimb2 trim2 vss}
  xtrim.XMinv3p    pmos 0.6   0.13  1   1   {xtrim_trimb3 trim3 vdd}
  xtrim.XMinv3n    nmos 0.3   0.13  1   1   {xtrim_trimb3 trim3 vss}
  xtrim.XMinv4p    pmos 0.6   0.13  1   1   {xtrim_trimb4 trim4 vdd}
  xtrim.XMinv4n    nmos 0.3   0.13  1   1   {xtrim_trimb4 trim4 vss}
  xtrim.XCup0      cmim 1.2   1.2   1   1   {sump xtrim_fp0}
  xtrim.XMsp0n     nmos 0.5   0.5   1   1   {xtrim_fp0 trim0 yp}
  xtrim.XMsp0p     pmos 1     0.5   1   1   {xtrim_fp0 xtrim_trimb0 yp}
  xtrim.XMop0n     nmos 0.5   0.5   1   1   {xtrim_fp0 xtrim_trimb0 yn}
  xtrim.XMop0p     pmos 1     0.5   1   1   {xtrim_fp0 trim0 yn}
  xtrim.XCup1      cmim 1.2   1.2   1   2   {sump xtrim_fp1}
  xtrim.XMsp1n     nmos 0.5   0.5   1   1   {xtrim_fp1 trim1 yp}
  xtrim.XMsp1p     pmos 1     0.5   1   1   {xtrim_fp1 xtrim_trimb1 yp}
  xtrim.XMop1n     nmos 0.5   0.5   1   1   {xtrim_fp1 xtrim_trimb1 yn}
  xtrim.XMop1p     pmos 1     0.5   1   1   {xtrim_fp1 trim1 yn}
  xtrim.XCup2      cmim 1.2   1.2   1   4   {sump xtrim_fp2}
  xtrim.XMsp2n     nmos 0.5   0.5   1   1   {xtrim_fp2 trim2 yp}
  xtrim.XMsp2p     pmos 1     0.5   1   1   {xtrim_fp2 xtrim_trimb2 yp}
  xtrim.XMop2n     nmos 0.5   0.5   1   1   {xtrim_fp2 xtrim_trimb2 yn}
  xtrim.XMop2p     pmos 1     0.5   1   1   {xtrim_fp2 trim2 yn}
  xtrim.XCup3      cmim 1.2   1.2   1   8   {sump xtrim_fp3}
  xtrim.XMsp3n     nmos 0.5   0.5   1   1   {xtrim_fp3 trim3 yp}
  xtrim.XMsp3p     pmos 1     0.5   1   1   {xtrim_fp3 xtrim_trimb3 yp}
  xtrim.XMop3n     nmos 0.5   0.5   1   1   {xtrim_fp3 xtrim_trimb3 yn}
  xtrim.XMop3p     pmos 1     0.5   1   1   {xtrim_fp3 trim3 yn}
  xtrim.XCup4      cmim 1.2   1.2   1   16  {sump xtrim_fp4}
  xtrim.XMsp4n     nmos 0.5   0.5   1   1   {xtrim_fp4 trim4 yp}
  xtrim.XMsp4p     pmos 1     0.5   1   1   {xtrim_fp4 xtrim_trimb4 yp}
  xtrim.XMop4n     nmos 0.5   0.5   1   1   {xtrim_fp4 xtrim_trimb4 yn}
  xtrim.XMop4p     pmos 1     0.5   1   1   {xtrim_fp4 trim4 yn}
  xtrim.XCun0      cmim 1.2   1.2   1   1   {sumn xtrim_fn0}
  xtrim.XMsn0n     nmos 0.5   0.5   1   1   {xtrim_fn0 trim0 yn}
  xtrim.XMsn0p     pmos 1     0.5   1   1   {xtrim_fn0 xtrim_trimb0 yn}
  xtrim.XMon0n     nmos 0.5   0.5   1   1   {xtrim_fn0 xtrim_trimb0 yp}
  xtrim.XMon0p     pmos 1     0.5   1   1   {xtrim_fn0 trim0 yp}
  xtrim.XCun1      cmim 1.2   1.2   1   2   {sumn xtrim_fn1}
  xtrim.XMsn1n     nmos 0.5   0.5   1   1   {xtrim_fn1 trim1 yn}
  xtrim.XMsn1p     pmos 1     0.5   1   1   {xtrim_fn1 xtrim_trimb1 yn}
  xtrim.XMon1n     nmos 0.5   0.5   1   1   {xtrim_fn1 xtrim_trimb1 yp}
  xtrim.XMon1p     pmos 1     0.5   1   1   {xtrim_fn1 trim1 yp}
  xtrim.XCun2      cmim 1.2   1.2   1   4   {sumn xtrim_fn2}
  xtrim.XMsn2n     nmos 0.5   0.5   1   1   {xtrim_fn2 trim2 yn}
  xtrim.XMsn2p     pmos 1     0.5   1   1   {xtrim_fn2 xtrim_trimb2 yn}
  xtrim.XMon2n     nmos 0.5   0.5   1   1   {xtrim_fn2 xtrim_trimb2 yp}
  xtrim.XMon2p     pmos 1     0.5   1   1   {xtrim_fn2 trim2 yp}
  xtrim.XCun3      cmim 1.2   1.2   1   8   {sumn xtrim_fn3}
  xtrim.XMsn3n     nmos 0.5   0.5   1   1   {xtrim_fn3 trim3 yn}
  xtrim.XMsn3p     pmos 1     0.5   1   1   {xtrim_fn3 xtrim_trimb3 yn}
  xtrim.XMon3n     nmos 0.5   0.5   1   1   {xtrim_fn3 xtrim_trimb3 yp}
  xtrim.XMon3p     pmos 1     0.5   1   1   {xtrim_fn3 trim3 yp}
  xtrim.XCun4      cmim 1.2   1.2   1   16  {sumn xtrim_fn4}
  xtrim.XMsn4n     nmos 0.5   0.5   1   1   {xtrim_fn4 trim4 yn}
  xtrim.XMsn4p     pmos 1     0.5   1   1   {xtrim_fn4 xtrim_trimb4 yn}
  xtrim.XMon4n     nmos 0.5   0.5   1   1   {xtrim_fn4 xtrim_trimb4 yp}
  xtrim.XMon4p     pmos 1     0.5   1   1   {xtrim_fn4 trim4 yp}
}

# devices drawn in more fingers than the schematic gives them
set folds {xota.XM5 2 xota.XM6 2 xcmfb.XMI0 2 xcmfb.XMI2 2 xcmfb.XMI1 4 xcmfb.XMI3 4}

set ports {vdd vss sump sumn otap otan outp outn cmc yp yn vrefn vcm bcfp bcfn bp1 bp2 bp3 bp4 bp5 bp6
  bn1 bn2 bn3 bn4 bn5 bn6 p1 p1b p1a p2d p2db init initb trim0 trim1 trim2 trim3 trim4 ibota ibcmfb pd pdb cmd cmdin}

# rows from the bottom; a name takes the device's next finger, "-name" a dummy of its size,
# and "a/b*3" repeats a group
set rows {
  {-xota.XMB2 xota.XMB2*12 -xota.XMB2}
  {-xota.XM20 xota.XM20/xota.XM21*10 -xota.XM20
   xota.XM12 xota.XM13 xota.XM14*2 xota.XMB4 xota.XM27 xota.XM28 xota.XM30}
  {xota.XR1 xota.XR2}
  {xota.XC1 xota.XC2}
  {-xota.XM18 xota.XM18/xota.XM19*18 -xota.XM18}
  {-xota.XMB1 xota.XMB0 xota.XMB1*12 xota.XMB0 xota.XMB3 xota.XMB6 xota.XM17*2
   xota.XM9 xota.XM7 xota.XM9 xota.XM10 xota.XM8 xota.XM10 xota.XM15 xota.XM29
   xota.XM22 xota.XM23 xota.XM24 xota.XM25 xota.XM26 xota.XM31 -xota.XMB1}
  {-xota.XM3 xota.XM3/xota.XM4/xota.XM4/xota.XM3*3 -xota.XM3 -xota.XM5 xota.XM5 xota.XM6 xota.XM6 xota.XM5 -xota.XM5
   xota.XMB5 xota.XM11*2 xota.XM16*2 -xota.XM3}
  {-xota.XM1 xota.XM1/xota.XM2/xota.XM2/xota.XM1*3 -xota.XM1 xota.XMT*8 -xota.XMT}
  {-xarray.XMtopp xarray.XMtopp xarray.XMtopn -xarray.XMtopp}
  {-xarray.XCfpa*6}
  {-xarray.XCfpa xarray.XCdp1 xarray.XCdn1 xarray.XCdp2 xarray.XCdn2 -xarray.XCfpa}
  {-xarray.XCfpa xarray.XCdn3 xarray.XCfpa xarray.XCfna xarray.XCdp3 -xarray.XCfpa}
  {-xarray.XCfpa xarray.XCdp4 xarray.XCfnb xarray.XCfpb xarray.XCdn4 -xarray.XCfpa}
  {-xarray.XCfpa xarray.XCdn5 xarray.XCdp5 xarray.XCdn6 xarray.XCdp6 -xarray.XCfpa}
  {-xarray.XCfpa*6}
  {-xtrim.XCup0 xtrim.XCup4*16 -xtrim.XCup0}
  {-xtrim.XCup0 xtrim.XCup3*8 xtrim.XCup2*4 xtrim.XCup1*2 xtrim.XCup0 -xtrim.XCup0}
  {-xtrim.XCup0 xtrim.XCun3*8 xtrim.XCun2*4 xtrim.XCun1*2 xtrim.XCun0 -xtrim.XCup0}
  {-xtrim.XCup0 xtrim.XCun4*16 -xtrim.XCup0}
  {xtrim.XCbp xtrim.XCap xtrim.XCan xtrim.XCbn}
  {-xtrim.XMsp0n xtrim.XMrypn xtrim.XMsp0n xtrim.XMop0n xtrim.XMsp1n xtrim.XMop1n xtrim.XMsp2n xtrim.XMop2n
   xtrim.XMsp3n xtrim.XMop3n xtrim.XMsp4n xtrim.XMop4n xtrim.XMon4n xtrim.XMsn4n xtrim.XMon3n xtrim.XMsn3n
   xtrim.XMon2n xtrim.XMsn2n xtrim.XMon1n xtrim.XMsn1n xtrim.XMon0n xtrim.XMsn0n xtrim.XMrynn
   xtrim.XMinv0n xtrim.XMinv1n xtrim.XMinv2n xtrim.XMinv3n xtrim.XMinv4n -xtrim.XMsp0n}
  {-xtrim.XMsp0p xtrim.XMrypp xtrim.XMsp0p xtrim.XMop0p xtrim.XMsp1p xtrim.XMop1p xtrim.XMsp2p xtrim.XMop2p
   xtrim.XMsp3p xtrim.XMop3p xtrim.XMsp4p xtrim.XMop4p xtrim.XMon4p xtrim.XMsn4p xtrim.XMon3p xtrim.XMsn3p
   xtrim.XMon2p xtrim.XMsn2p xtrim.XMon1p xtrim.XMsn1p xtrim.XMon0p xtrim.XMsn0p xtrim.XMrynp
   xtrim.XMinv0p xtrim.XMinv1p xtrim.XMinv2p xtrim.XMinv3p xtrim.XMinv4p -xtrim.XMsp0p}
  {xcmfb.XCS1 xcmfb.XCR1 xcmfb.XCR2 xcmfb.XCS2}
  {-xarray.XMcfnp xarray.XMcfnp xarray.XMrstn xarray.XMcfnn
   xcmfb.XMI0*2 xcmfb.XMI2*2 xcmfb.XMS0 xcmfb.XMS5 xcmfb.XMS9 xcmfb.XMS4 xcmfb.XMI4
   xcmfb.XMS7 xcmfb.XMS2 xcmfb.XMR2 xcmfb.XMR4 -xarray.XMcfnp}
  {-xarray.XMcfpp xarray.XMcfpp xarray.XMrstp xarray.XMcfpn xcmfb.XMI1*4 xcmfb.XMI3*4
   xcmfb.XMS1 xcmfb.XMS6 xcmfb.XMS8 xcmfb.XMS3 xcmfb.XMR0*2 xcmfb.XMR1*2 xcmfb.XMR3 -xarray.XMcfpp}
}

# wiring: nets kept apart from their neighbours, wide supplies, and the clocks, which go last
set spaced {sump sumn xota_gp xota_gn otap otan outp outn}
set clocks {p1 p1b p1a p2d p2db init initb}
set pitch 0.6
set wire 0.2
set supplies {vdd vss}
set supply_track 0.6
set supply_spine 3.0

proc fail {message} {
  puts stderr "core.tcl: $message"
  exit 1
}

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
  box values [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

# a via with metal on both sides; 0.2 um gives one cut, 0.6 um four
proc via {cut below above x y {size 0.2}} {
  set metal [expr {$size / 2 + 0.05}]
  set half [expr {$size / 2}]
  rect $below [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
  rect $above [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
  rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.2}} {
  if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
  rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hline {layer y x1 x2 {width 0.2}} {
  if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
  rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

# sizes against the netlisted schematic
proc check_schematic {file} {
  global devices
  if {![file exists $file]} {fail "no $file: run make netlists first"}
  set text [string map {"\n+" " "} [read [open $file]]]
  set subckts {}
  set current ""
  foreach line [split $text "\n"] {
    if {[string index $line 0] eq "*" || [llength $line] == 0} continue
    set key [string tolower [lindex $line 0]]
    if {$key eq ".subckt"} {
      set current [lindex $line 1]
      dict set subckts $current [lrange $line 2 end]
      dict set body $current {}
    } elseif {$key eq ".ends"} {
      set current ""
    } elseif {$current ne ""} {
      dict lappend body $current $line
    }
  }
  set found {}
  foreach line [dict get $body core] {
    set cell [lindex $line end]
    set map {}
    foreach port [dict get $subckts $cell] net [lrange $line 1 end-1] {dict set map $port $net}
    foreach device [dict get $body $cell] {
      set nets {}
      set params {}
      foreach word [lrange $device 1 end] {
        if {[string first = $word] > 0} {
          lassign [split $word =] key value
          dict set params $key [string trimright $value u]
        } else {
          lappend nets $word
        }
      }
      set model [lindex $nets end]
      set nets [lrange $nets 0 [expr {[string match sg13* $model] ? 2 : 1}]]
      set mapped {}
      foreach net $nets {
        lappend mapped [expr {[dict exists $map $net] ? [dict get $map $net] : "[lindex $line 0]_$net"}]
      }
      set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
      dict set found "[lindex $line 0].[lindex $device 0]" \
        [list [dict get $params w] [dict get $params l] $ng [dict get $params m] $mapped]
    }
  }
  foreach {name type w l ng m nets} $devices {
    if {![dict exists $found $name]} {fail "$name is not in the schematic"}
    lassign [dict get $found $name] sw sl sng sm snets
    if {$sw != $w || $sl != $l || $sng != $ng || $sm != $m || $snets ne $nets} {
      fail "$name is w=$sw l=$sl ng=$sng m=$sm $snets in the schematic, $w $l $ng $m $nets here"
    }
    dict unset found $name
  }
  if {[dict size $found] > 0} {fail "not drawn: [dict keys $found]"}
}

# finger cells, one for each type and size, with their terminals

set cells {}

# the natural half height of a guard ring
proc ring_half {type w l} {
  global cells
  if {$type ni {nmos pmos}} {return 0}
  set cell [finger_cell $type $w $l 0]
  lassign [dict get $cell ring] - y1 - y2
  return [expr {($y2 - $y1) / 2.0}]
}

# a finger whose guard ring is stretched to half height "half", so every ring in a row is alike
proc finger_cell {type w l half} {
  global cells
  set key "$type $w $l $half"
  if {[dict exists $cells $key]} {return [dict get $cells $key]}
  set name [string map {. p} "${type}_${w}_${l}"]
  if {$half > 0} {
    set stretch [expr {$half - [ring_half $type $w $l]}]
    append name "_[string map {. p} [format %g $half]]"
  } else {
    set stretch 0
  }
  load $name -silent
  box values 0 0 0 0
  set terms {}
  switch $type {
    nmos - pmos {
      set params [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf 1 m 1 guard 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 1 \
           set_y_to_guard [expr {0.8 + $stretch}]]]
      sg13g2::sg13_lv_${type}_draw $params
      set ring [property FIXED_BBOX]
      foreach label {D S G} {
        findlabel $label
        lassign [box values] x y
        dict set at $label [list $x $y]
      }
      # drain and source: metal1 down from the contact to a via below the diffusion
      set yvia [expr {-$w / 2.0 - 0.3}]
      foreach label {D S} {
        lassign [dict get $at $label] x y
        rect metal1 [expr {$x - 0.15}] $yvia [expr {$x + 0.15}] $y
        via via1 metal1 metal2 $x $yvia
        lappend terms [list $label $x $yvia down metal2]
      }
      # gate: metal1 up from the poly contact to a via above it, no wider than the
      # narrowest contact, so no notch is left beside it
      lassign [dict get $at G] x y
      set yvia [expr {$y + 0.3}]
      rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$yvia + 0.15}]
      rect metal2 [expr {$x - 0.15}] [expr {$yvia - 0.15}] [expr {$x + 0.15}] [expr {$yvia + 0.15}]
      rect via1 [expr {$x - 0.1}] [expr {$yvia - 0.1}] [expr {$x + 0.1}] [expr {$yvia + 0.1}]
      lappend terms [list G $x $yvia up metal2]
    }
    rppd {
      set params [dict merge [sg13g2::rppd_defaults] \
        [list w $w l $l m 1 nx 1 bar 0 guard 1 vias 0 doports 1]]
      sg13g2::rppd_draw $params
      set ring [property FIXED_BBOX]
      foreach label {R1 R2} dir {up down} tag {A B} {
        findlabel $label
        lassign [box values] x y
        via via1 metal1 metal2 $x $y
        lappend terms [list $tag $x $y $dir metal2]
      }
    }
    cmim {
      # a small cap keeps its top contact at the minimum 1.14 um
      set surround [expr {min(0.2, ($w - 1.14) / 2.0)}]
      set params [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $w l $l nx 1 ny 1 cap_surround $surround doports 0]]
      sg13g2::cap_cmim_draw $params
      set hw [expr {$w / 2.0}]
      set hl [expr {$l / 2.0}]
      # top plate: TopMetal1 up to a via stack beyond the bottom plate
      set ypad [expr {$hl + 1.65}]
      rect metal6 -0.82 0 0.82 [expr {$ypad + 0.82}]
      rect metal5 -0.5 [expr {$ypad - 0.5}] 0.5 [expr {$ypad + 0.5}]
      rect via5 -0.31 [expr {$ypad - 0.31}] 0.31 [expr {$ypad + 0.31}]
      via via4 metal4 metal5 0 $ypad
      lappend terms [list A 0 $ypad up metal4]
      # bottom plate: Metal5 tab down to a via
      set ybot [expr {-$hl - 1.3}]
      rect metal5 -0.5 [expr {$ybot - 0.4}] 0.5 [expr {-$hl}]
      via via4 metal4 metal5 0 $ybot
      lappend terms [list B 0 $ybot down metal4]
      # wide bottom plates need 0.6 um (M5.f)
      set gap [expr {$w + 1.2 > 10 ? 0.31 : 0.12}]
      set half [expr {max($hw + 0.6 + $gap, max(0.82, $hw - $surround) + 0.84)}]
      set ring [list -$half [expr {$ybot - 0.6}] $half [expr {$ypad + 0.82}]]
    }
  }
  select top cell
  set extent [box values]
  # labels of the generator are dropped: every net is named in the top cell
  erase labels
  set cell [dict create name $name ring $ring extent $extent terms $terms]
  dict set cells $key $cell
  return $cell
}

check_schematic build/cells/core.spice

set table {}
foreach {name type w l ng m nets} $devices {
  set count [expr {$ng * $m}]
  if {[dict exists $folds $name]} {set count [expr {$count * [dict get $folds $name]}]}
  set wf [expr {$type eq "cmim" ? $w : double($w) * $m / $count}]
  dict set table $name [list $type [format %g $wf] $l $count $nets]
  dict set used $name 0
}

# place the rows: fingers abut on their guard rings, rows share a bottom edge
set rowinfo {}
foreach row $rows {
  set expanded {}
  foreach token $row {
    if {[regexp {^(.*)\*([0-9]+)$} $token - group count]} {
      for {set i 0} {$i < $count} {incr i} {lappend expanded {*}[split $group /]}
    } else {
      lappend expanded $token
    }
  }
  set row $expanded
  set x 0
  set units {}
  set kind ""
  set half 0
  foreach token $row {
    lassign [dict get $table [string trimleft $token -]] type w l
    set half [expr {max($half, [ring_half $type $w $l])}]
  }
  foreach token $row {
    set dummy [string match -* $token]
    set name [string trimleft $token -]
    if {![dict exists $table $name]} {fail "row names unknown device $name"}
    lassign [dict get $table $name] type w l count nets
    set cell [finger_cell $type $w $l [expr {$type in {nmos pmos} ? $half : 0}]]
    set bulk [expr {$type eq "pmos" ? "vdd" : "vss"}]
    if {$dummy} {
      set nets [expr {$type in {nmos pmos} ? [list $bulk $bulk $bulk] : [list vss vss]}]
    } else {
      dict incr used $name
    }
    lassign [dict get $cell ring] rx1 ry1 rx2 ry2
    set ox [expr {$x - $rx1}]
    lappend units [list $cell $ox $ry1 $type $nets $token]
    set x [expr {$ox + $rx2}]
    set kind [expr {$type eq "cmim" ? "cap" : "mos"}]
  }
  lappend rowinfo [list $units $x $kind]
}
dict for {name count} $used {
  set want [lindex [dict get $table $name] 3]
  if {$count != $want} {fail "$name has $count fingers placed, $want wanted"}
}

# terminals of each row: nets up to the channel above, nets down to the channel below
set nrows [llength $rowinfo]
for {set c 0} {$c <= $nrows} {incr c} {
  dict set channel $c low {}
  dict set channel $c high {}
}
set width 0
set rowindex 0
foreach info $rowinfo {
  lassign $info units rowwidth kind
  set width [expr {max($width, $rowwidth)}]
  set top 0
  set bottom 0
  foreach unit $units {
    lassign $unit cell ox ry1 type nets token
    lassign [dict get $cell extent] ex1 ey1 ex2 ey2
    set top [expr {max($top, $ey2 - $ry1)}]
    set bottom [expr {min($bottom, $ey1 - $ry1)}]
  }
  dict set rowsize $rowindex [list $bottom $top]
  incr rowindex
}

# net of each terminal
proc terminal_net {type nets tag} {
  switch -- $type {
    nmos - pmos {return [lindex $nets [lsearch {D G S} $tag]]}
    default {return [lindex $nets [lsearch {A B} $tag]]}
  }
}

set rowindex 0
foreach info $rowinfo {
  lassign $info units rowwidth kind
  foreach unit $units {
    lassign $unit cell ox ry1 type nets token
    foreach term [dict get $cell terms] {
      lassign $term tag tx ty dir layer
      set net [terminal_net $type $nets $tag]
      if {$dir eq "up"} {
        dict set channel [expr {$rowindex + 1}] low $net 1
      } else {
        dict set channel $rowindex high $net 1
      }
    }
  }
  if {$kind eq "mos"} {
    set bulk [expr {[lindex $units 0 3] eq "pmos" ? "vdd" : "vss"}]
    dict set channel $rowindex high $bulk 1
  }
  incr rowindex
}

# summing nodes, compensation nodes and outputs first, each with an empty track ("-") on both
# sides, so that the two halves of a pair couple little to each other or to their neighbours;
# clocks last
proc track_order {nets {flip 0}} {
  global spaced clocks supplies
  set nets [lsort -unique $nets]
  set first {}
  # each summing node between two ground shields, so that both see the same neighbours; their
  # order alternates from channel to channel
  set sums [lmap n [expr {$flip ? {sumn sump} : {sump sumn}}] {expr {$n in $nets ? $n : [continue]}}]
  if {[llength $sums]} {
    lappend first vss
    foreach net $sums {lappend first - $net - vss}
    lappend first -
  }
  foreach net $spaced {
    if {$net in $nets && $net ni $sums} {lappend first - $net}
  }
  if {[llength $first]} {lappend first -}
  foreach net $supplies {
    if {$net in $nets && $net ni $first} {lappend first $net -}
  }
  set last [lmap n $clocks {expr {$n in $nets ? $n : [continue]}}]
  set middle [lmap n $nets {expr {$n in $spaced || $n in $clocks || $n in $supplies ? [continue] : $n}}]
  return [concat $first $middle $last]
}

# vertical positions: channel, row, channel, ...
set y 0
set tracks {}
set trackat {}
set rowy {}
for {set c 0} {$c <= $nrows} {incr c} {
  set low [track_order [dict keys [dict get $channel $c low]] [expr {$c % 2}]]
  set high [track_order [dict keys [dict get $channel $c high]] [expr {$c % 2}]]
  set y [expr {$y + 0.9}]
  foreach net $low {
    set y [format %.3f $y]
    if {$net eq "-"} {set y [expr {$y + $pitch}]; continue}
    dict lappend tracks $net [list $c low $y]
    if {![dict exists $trackat $c low $net]} {dict set trackat $c low $net $y}
    set y [expr {$y + $pitch}]
  }
  if {[llength $low] && [llength $high]} {set y [expr {$y + 0.3}]}
  foreach net $high {
    set y [format %.3f $y]
    if {$net eq "-"} {set y [expr {$y + $pitch}]; continue}
    dict lappend tracks $net [list $c high $y]
    if {![dict exists $trackat $c high $net]} {dict set trackat $c high $net $y}
    set y [expr {$y + $pitch}]
  }
  set y [expr {$y + 0.3}]
  if {$c < $nrows} {
    lassign [dict get $rowsize $c] bottom top
    set y [expr {$y - $bottom}]
    dict set rowy $c $y
    set y [expr {$y + $top}]
  }
}
set height [expr {$y + 0.6}]

# spines: Metal4 columns left of the rows, for a net on more than one track or a port, in the
# order of the tracks but with sumn nearest: the farther summing node has the longer tracks,
# which makes up for the trim rows loading sumn a little more
set spines {}
set xs -1.5
foreach net [concat - [track_order [dict keys $tracks] 1]] {
  if {$net eq "-"} {
    set xs [expr {$xs - $pitch}]
    continue
  }
  if {[llength [dict get $tracks $net]] > 1 || $net in $ports} {
    set extra [expr {$net in $supplies ? $supply_spine - $wire : 0}]
    dict lappend spines $net [expr {$xs - $extra / 2}]
    set xs [expr {$xs - $extra - $pitch}]
  }
}
foreach port $ports {
  if {![dict exists $tracks $port]} {fail "port $port reaches no device"}
}

# draw

load core -silent
box values 0 0 0 0
set span {}
set rowindex 0
foreach info $rowinfo {
  lassign $info units rowwidth kind
  set base [dict get $rowy $rowindex]
  set first [lindex $units 0]
  foreach unit $units {
    lassign $unit cell ox ry1 type nets token
    set oy [expr {$base - $ry1}]
    box values [um $ox] [um $oy] [um $ox] [um $oy]
    getcell [dict get $cell name] child 0 0
    foreach term [dict get $cell terms] {
      lassign $term tag tx ty dir layer
      set net [terminal_net $type $nets $tag]
      set x [expr {$ox + $tx}]
      set y0 [expr {$oy + $ty}]
      if {$dir eq "up"} {
        set yt [dict get $trackat [expr {$rowindex + 1}] low $net]
      } else {
        set yt [dict get $trackat $rowindex high $net]
      }
      vline $layer $x $y0 $yt
      if {$layer eq "metal2"} {via via2 metal2 metal3 $x $yt} else {via via3 metal3 metal4 $x $yt}
      dict lappend span "$net $yt" $x
    }
  }
  # bulk: the guard rings abut, so one via at each end of the row
  if {$kind eq "mos"} {
    set bulk [expr {[lindex $units 0 3] eq "pmos" ? "vdd" : "vss"}]
    set yt [dict get $trackat $rowindex high $bulk]
    set last [lindex $units end]
    lassign [dict get [lindex $first 0] ring] rx1
    lassign [dict get [lindex $last 0] ring] - - rx2
    foreach x [list [expr {[lindex $first 1] + $rx1}] [expr {[lindex $last 1] + $rx2}]] {
      via via1 metal1 metal2 $x $base
      vline metal2 $x $base $yt
      via via2 metal2 metal3 $x $yt
      dict lappend span "$bulk $yt" $x
    }
  }
  incr rowindex
}

# tracks, and spines that join them
dict for {net list} $tracks {
  foreach track $list {
    lassign $track c half y
    set xlist {}
    if {[dict exists $span "$net $y"]} {set xlist [dict get $span "$net $y"]}
    # a shield runs as far as the summing nodes beside it
    if {$net eq "vss"} {
      foreach sum {sump sumn} {
        if {[dict exists $trackat $c $half $sum]} {
          lappend xlist {*}[dict get $span "$sum [dict get $trackat $c $half $sum]"]
        }
      }
    }
    set x2 [tcl::mathfunc::max {*}$xlist]
    set x1 [tcl::mathfunc::min {*}$xlist]
    set thick [expr {$net in $supplies ? $supply_track : $wire}]
    if {[dict exists $spines $net]} {
      foreach xs [dict get $spines $net] {
        via via3 metal3 metal4 $xs $y [expr {$thick == $wire ? 0.2 : 0.6}]
        set x1 [expr {min($x1, $xs)}]
      }
    }
    hline metal3 $y [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $thick
  }
}
dict for {net xlist} $spines {
  set ylist [lmap t [dict get $tracks $net] {lindex $t 2}]
  set y1 [tcl::mathfunc::min {*}$ylist]
  set y2 [tcl::mathfunc::max {*}$ylist]
  if {$y2 - $y1 < 1.0} {set y2 [expr {$y1 + 1.0}]}
  set thick [expr {$net in $supplies ? $supply_spine : $wire}]
  foreach x $xlist {vline metal4 $x [expr {$y1 - 0.4}] [expr {$y2 + 0.4}] $thick}
  if {$net in $ports} {
    set x [lindex $xlist 0]
    box values [um [expr {$x - 0.1}]] [um $y1] [um [expr {$x + 0.1}]] [um [expr {$y1 + 0.5}]]
    label $net c metal4
    port make
  }
}

select top cell
puts "core: [llength $rows] rows, [format %.1f [expr {$width - $xs}]] x [format %.1f $height] um"
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
