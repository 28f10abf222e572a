mdac core residue settling, with its own bias, clocks, samplers and dac drivers
.include build/cells/bias.spice
.include build/cells/clkgen.spice
.include build/cells/bootsw.spice
.include build/cells/dacdrv.spice
* 1 tohm and 0.1 ff from every node: the first lets the operating point converge with the nodes
* that float in power-down, the second keeps newton's method converging while the comparators
* fire or reset (doc/failures.rst); gmin of 1e-11 and the 2 ns step limit stay from earlier cures
.options method=gear rshunt=1e12 cshunt=1e-16 gmin=1e-11
.param amplify=95n period={amplify + 105n}

vsupply vdd 0 {vdd}
vbench bench 0 {vdd}

* references and input through their source resistance
vrefp refp_source 0 0.85
vrefn refn_source 0 0.35
vcm cm_source 0 0.6
rrefp refp_source vrefp 25
rrefn refn_source vrefn 25
rcm cm_source vcm 25
* 200 ohm a side, the largest source impedance the datasheet names
rinp sigp inp 200
rinn sign inn 200

* +-115 mV differential, sign alternating each conversion, with the decision forced to zero:
* residues of +-460 mV that step by twice that
.param high=0.6575 low=0.5425
vsigp sigp 0 pwl(0 {high} {period + 110n} {high} {period + 112n} {low} {2 * period + 110n} {low}
+ {2 * period + 112n} {high} {3 * period + 110n} {high} {3 * period + 112n} {low}
+ {4 * period + 110n} {low} {4 * period + 112n} {high})
vsign sign 0 pwl(0 {low} {period + 110n} {low} {period + 112n} {high} {2 * period + 110n} {high}
+ {2 * period + 112n} {low} {3 * period + 110n} {low} {3 * period + 112n} {high}
+ {4 * period + 110n} {high} {4 * period + 112n} {low})

* clocks through kit buffers; asleep at the start, released at 90 ns
vclock1 clock1 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n {period})
vclock2 clock2 0 pulse(0 {vdd} 97.5n 0.2n 0.2n {amplify - 0.2n} {period})
vpdsource pdsource 0 pwl(0 {vdd} 90n {vdd} 90.2n 0)
xbuffer1 ph1 clock1 bench 0 sg13g2_buf_4
xbuffer2 ph2 clock2 bench 0 sg13g2_buf_4
xbufferpd pd pdsource bench 0 sg13g2_buf_1
vhigh high 0 {vdd}

xclock vdd 0 ph1 ph2 pd pdb p1 p1b p1a p1ab p1d p1db p2 p2b p2d p2db cmp init initb clkgen
xbias vdd 0 pd pdb ibota ibcmfb bias
xsamplep vdd 0 inp p1d p1db pd bcfp bp1 bp2 bp3 bp4 bp5 bp6 bootsw
xsamplen vdd 0 inn p1d p1db pd bcfn bn1 bn2 bn3 bn4 bn5 bn6 bootsw
xdrive1 vdd 0 0 0 high high p1 p2d p2db vrefp vrefn bp1 bn1 d0 dacdrv
xdrive2 vdd 0 0 0 high high p1 p2d p2db vrefp vrefn bp2 bn2 d1 dacdrv
xdrive3 vdd 0 0 0 high high p1 p2d p2db vrefp vrefn bp3 bn3 d2 dacdrv
xdrive4 vdd 0 0 0 high 0 p1 p2d p2db vrefp vrefn bp4 bn4 d3 dacdrv
xdrive5 vdd 0 0 0 high 0 p1 p2d p2db vrefp vrefn bp5 bn5 d4 dacdrv
xdrive6 vdd 0 0 0 high 0 p1 p2d p2db vrefp vrefn bp6 bn6 d5 dacdrv

* trim code 16
xcore vdd 0 sump sumn outp outn outp outn cmc yp yn vrefn vcm bcfp bcfn bp1 bp2 bp3 bp4 bp5 bp6
+ bn1 bn2 bn3 bn4 bn5 bn6 p1 p1b p1a p2d p2db init initb 0 0 0 0 high ibota ibcmfb pd pdb cmd cmd core

* next stage: 0.5 pF per side, bottom-plate sampled on ph2
vnexttop nexttop 0 0.35
xdelay2 ph2late ph2 bench 0 sg13g2_dlygate4sd3_1
xinvert2 ph2lateb ph2late bench 0 sg13g2_inv_2
xtopp topp ph2 nexttop 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xtopn topn ph2 nexttop 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xswitchpn outp ph2late loadp 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xswitchpp outp ph2lateb loadp bench sg13_lv_pmos w=2u l=0.3u ng=1 m=1
xswitchnn outn ph2late loadn 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xswitchnp outn ph2lateb loadn bench sg13_lv_pmos w=2u l=0.3u ng=1 m=1
xloadp topp loadp cap_cmim w=18.26u l=18.26u m=1
xloadn topn loadn cap_cmim w=18.26u l=18.26u m=1

.control
save v(loadp) v(loadn) v(topp) v(topn) v(ph2)
* the residues of conversions 2 and 3, one of each sign, as the next stage holds them once its top
* plates have opened: first with a 600 ns amplify phase, then with the normal one
alterparam amplify = 600e-9
reset
tran 2n 2.82u
set slow = $curplot
let residue = v(loadp) - v(topp) - v(loadn) + v(topn)
meas tran settled2 find residue when v(ph2)=0.5 fall=1 from=2.05u
meas tran settled3 find residue when v(ph2)=0.5 fall=1 from=2.75u
alterparam amplify = 95e-9
reset
tran 2n 0.8u
let residue = v(loadp) - v(topp) - v(loadn) + v(topn)
meas tran final2 find residue when v(ph2)=0.5 fall=1 from=550n
meas tran final3 find residue when v(ph2)=0.5 fall=1 from=750n
let settled = vector(2)
let settled[0] = {$slow}.settled2
let settled[1] = {$slow}.settled3
let final = vector(2)
let final[0] = final2
let final[1] = final3
let error = abs(final - settled) / 4 * 1e3
let worst = vecmax(error)
echo residues after 600 ns: $&settled
echo residues after 95 ns: $&final
echo "error_mv = $&worst"
.endc
.end
