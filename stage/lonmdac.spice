.subckt lonmdac vdd vss inp inn outp outn vrefp vrefn vcm ph1 ph2 pd
+ trim0 trim1 trim2 trim3 trim4 test force0 force1 force2 force3 force4 force5
+ d0 d1 d2 d3 d4 d5

* clocks and bias
xclock vdd vss ph1 ph2 pd pdb p1 p1b p1a p1ab p1d p1db p2 p2b p2d p2db cmp init initb clkgen
xbias vdd vss pd pdb ibota ibcmfb bias

* mdac core, powered down by the clamp's latch until init
xcore vdd vss sump sumn outp outn outp outn cmc yp yn vrefn vcm bcfp bcfn bp1 bp2 bp3 bp4 bp5 bp6 bn1 bn2 bn3 bn4 bn5 bn6
+ p1 p1b p1a p2d p2db init initb trim0 trim1 trim2 trim3 trim4 ibota ibcmfb hold holdb cmd cmd core
xclamp vdd vss pd init outp outn vcm cmc hold holdb clamp

* input sampling
xsamplep vdd vss inp p1d p1db pd bcfp bp1 bp2 bp3 bp4 bp5 bp6 bootsw
xsamplen vdd vss inn p1d p1db pd bcfn bn1 bn2 bn3 bn4 bn5 bn6 bootsw

* sub-adc, thresholds -5/8 to +5/8 vref
xladder vdd vss vrefp vrefn pd pdb t3 t5 t7 t9 t11 t13 ladder
xcomp1 vdd vss inp inn t13 t3 cmp set1 reset1 strongarm
xcomp2 vdd vss inp inn t11 t5 cmp set2 reset2 strongarm
xcomp3 vdd vss inp inn t9 t7 cmp set3 reset3 strongarm
xcomp4 vdd vss inp inn t7 t9 cmp set4 reset4 strongarm
xcomp5 vdd vss inp inn t5 t11 cmp set5 reset5 strongarm
xcomp6 vdd vss inp inn t3 t13 cmp set6 reset6 strongarm
xdrive1 vdd vss set1 reset1 test force0 p1 p2d p2db vrefp vrefn bp1 bn1 d0 dacdrv
xdrive2 vdd vss set2 reset2 test force1 p1 p2d p2db vrefp vrefn bp2 bn2 d1 dacdrv
xdrive3 vdd vss set3 reset3 test force2 p1 p2d p2db vrefp vrefn bp3 bn3 d2 dacdrv
xdrive4 vdd vss set4 reset4 test force3 p1 p2d p2db vrefp vrefn bp4 bn4 d3 dacdrv
xdrive5 vdd vss set5 reset5 test force4 p1 p2d p2db vrefp vrefn bp5 bn5 d4 dacdrv
xdrive6 vdd vss set6 reset6 test force5 p1 p2d p2db vrefp vrefn bp6 bn6 d5 dacdrv

* estimated wire loads
cwinp inp vss 60f
cwinn inn vss 60f
cwp1a p1a vss 20f
cwp1d p1d vss 30f
cwp2d p2d vss 40f
cwcmp cmp vss 40f
.ends lonmdac
