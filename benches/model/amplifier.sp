lonmdac amplifier for the error model: full-scale slew, then loop gain, noise and small-step response of the frozen amplify state
.include stage/lonmdac.spice
.include benches/testbed.spice
.options method=gear rshunt=1e12 cshunt=1e-16 gmin=1e-11

.param transient=1
.param hold_sump=0.35 hold_sumn=0.35 hold_yp=0.6 hold_yn=0.6 hold_cmc=0.45 hold_residue=0.2
.param start_outp=0.7 start_outn=0.5

vsupply vdd 0 {vdd}

.if (transient == 1)
* conversion 1 at +0.98 vref with D = +3 (residue about 0.92 vref), conversion 2 at +0.1 vref with
* D = 0 (residue about 0.4 vref); trim code 16
vclock1 clock1 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n 200n)
vclock2 clock2 0 pulse(0 {vdd} 97.5n 0.2n 0.2n 94.8n 200n)
vpd pd 0 pwl(0 {vdd} 90n {vdd} 90.2n 0)
vhigh high 0 {vdd}
vupper upper 0 pwl(0 {vdd} 410n {vdd} 412n 0)
vfraction fraction 0 pwl(0 0.98 310n 0.98 312n 0.1)
xtb vdd 0 sigp sign clock1 clock2 pd 0 0 0 0 high high
+ high high high upper upper upper testbed
bsigp sigp 0 v = 0.6 + 0.5 * v(fraction) * v(xtb.vrefsense)
bsign sign 0 v = 0.6 - 0.5 * v(fraction) * v(xtb.vrefsense)

.else
vholdsump holdsump 0 {hold_sump}
vholdsumn holdsumn 0 {hold_sumn}
vholdyp holdyp 0 {hold_yp}
vholdyn holdyn 0 {hold_yn}
vholdcmc holdcmc 0 {hold_cmc}

* both injections of the differential loop, each copy with a small step that is zero at dc and
* in ac and noise: on a dac unit's plate, and on the next stage's load, which holds the previous
* residue when its switches close
xdv vdd 0 holdsump holdsumn holdyp holdyn holdcmc frozen voltagep=1 voltagen=-1 step=0.1
xdi vdd 0 holdsump holdsumn holdyp holdyn holdcmc frozen currentp=1 currentn=-1 previous=0.1

* the outputs start from their transient values, because from the default start the operating
* point of a mismatched copy can settle with its outputs on the rails
.nodeset v(xdv.outp)={start_outp} v(xdv.outn)={start_outn} v(xdi.outp)={start_outp} v(xdi.outn)={start_outn}
.endif

* frozen amplify state: ph2 and ph2d high, ph1 phases low, D = 0 forced, trim code 16
.subckt frozen vdd vss holdsump holdsumn holdyp holdyn holdcmc
+ voltagep=0 voltagen=0 currentp=0 currentn=0 step=0 previous=0
vrefp refp_source vss 0.85
vrefn refn_source vss 0.35
vcm cm_source vss 0.6
rrefp refp_source vrefp 25
rrefn refn_source vrefn 25
rcm cm_source vcm 25
vinp inp_source vss {0.6 + 0.025}
vinn inn_source vss {0.6 - 0.025}
rinp inp_source inp 200
rinn inn_source inn 200
vhigh high vss {vdd}
xbias vdd vss vss high ibota ibcmfb bias
xcore vdd vss sump sumn otap otan outp outn cmc yp yn vrefn vcm bcfp bcfn bp1 bp2 bp3 bp4 bp5 bp6 bn1 bn2 bn3 bn4 bn5 bn6
+ vss high vss high vss vss high vss vss vss vss high ibota ibcmfb vss high cmd cmd core
xsamplep vdd vss inp vss high high bcfp bp1 bp2 bp3 bp4 bp5 bp6 bootsw
xsamplen vdd vss inn vss high high bcfn bn1 bn2 bn3 bn4 bn5 bn6 bootsw
xdrive1 vdd vss vss vss high high vss high vss vrefp vrefn drivep1 driven1 d0 dacdrv
xdrive2 vdd vss vss vss high high vss high vss vrefp vrefn bp2 bn2 d1 dacdrv
xdrive3 vdd vss vss vss high high vss high vss vrefp vrefn bp3 bn3 d2 dacdrv
xdrive4 vdd vss vss vss high vss vss high vss vrefp vrefn bp4 bn4 d3 dacdrv
xdrive5 vdd vss vss vss high vss vss high vss vrefp vrefn bp5 bn5 d4 dacdrv
xdrive6 vdd vss vss vss high vss vss high vss vrefp vrefn bp6 bn6 d5 dacdrv

* differential step on dac unit 1, zero at dc: about 50 mV at the output, well inside the linear range
vstepp bp1 drivep1 pwl(0 0 50p {step / 2})
vstepn bn1 driven1 pwl(0 0 50p {-step / 2})

* loop break at the amplifier outputs: + side on the load, - side on the amplifier
vprobep outp otap dc 0 ac {voltagep}
vproben outn otan dc 0 ac {voltagen}
iprobep vss outp dc 0 ac {currentp}
iproben vss outn dc 0 ac {currentn}

* capacitor-only nodes held at their transient values through 10 meg at dc and open in ac and
* noise, as they float in the circuit: a noisy hold would add a false kt/c, and a closed one would
* cut the loop gain below 100 khz, where the static gain error is read
rholdsump sump servosump 10meg ac=1e15 noisy=0
rholdsumn sumn servosumn 10meg ac=1e15 noisy=0
rholdyp yp holdyp 10meg ac=1e15 noisy=0
rholdyn yn holdyn 10meg ac=1e15 noisy=0
rholdcmc cmc servocmc 10meg ac=1e15 noisy=0

* a copy draws its own mismatch, so the held summing nodes miss its offset by millivolts and would
* drive its output to the rail; a servo moves them until the output is the transient's residue.
* It acts at dc only: its 1 gohm and 1 f put its pole far below the ac and noise sweeps, and with
* the servo cut the open-loop operating point missed the residue by over 1 mV in one seed
eservo servo target outp outn 1000
vtarget target vss {-1000 * hold_residue}
rservo servo correction 1g noisy=0
cservo correction vss 1
eservosump servosump holdsump correction vss 0.5
eservosumn servosumn holdsumn correction vss -0.5

* the held cmfb control node misses the copy's own mismatch too, which moved the output common
* mode far enough in one seed that the operating point failed; a second servo of the same kind
* corrects that hold
bcommon common vss v = (v(outp) + v(outn)) / 2
ecmservo cmservo cmtarget common vss 100
vcmtarget cmtarget vss {-100 * (start_outp + start_outn) / 2}
rcmservo cmservo cmcorrection 1g noisy=0
ccmservo cmcorrection vss 1
ecmhold servocmc holdcmc cmcorrection vss 1

* next stage in its sampling phase, behind a step that is zero at dc
xnext vdd vss nextp nextn high high vss vss topp topn loadp loadn nextstage
vpreviousp outp nextp pwl(0 0 50p {previous / 2})
vpreviousn outn nextn pwl(0 0 50p {-previous / 2})
.ends frozen

.control
* a 5 ns step limit for the stage transient; trtol stays at 7, because 14 moved the slew rate by
* 0.6%, and klu failed this transient's operating point in a mismatch sample
save v(vdd) v(xtb.ph2) v(xtb.outp) v(xtb.outn) v(xtb.vrefp) v(xtb.vrefn)
+ v(xtb.xdut.sump) v(xtb.xdut.sumn) v(xtb.xdut.yp) v(xtb.xdut.yn) v(xtb.xdut.cmc)
tran 2n 600n 0 5n
let residue = v(xtb.outp) - v(xtb.outn)
let half = v(vdd)[0] / 2

* full-scale step of conversion 1: once p2 rises the residue jumps to about a quarter of the step,
* falls back below a fifth and then slews, so the slope is taken between the last crossings of 30
* and 50 %, which the jump never sets
meas tran edge when v(xtb.ph2) = half rise = 1 td = 250n
meas tran start_residue find residue at = edge
meas tran final_residue find residue at = 391n
let step = final_residue - start_residue
let level_start = start_residue + 0.05 * step
let level_low = start_residue + 0.3 * step
let level_high = start_residue + 0.5 * step
meas tran moved when residue = level_start cross = 1 td = edge
meas tran time_low when residue = level_low cross = last from = edge to = 391n
meas tran time_high when residue = level_high cross = last from = edge to = 391n
let slope = 0.2 * step / (time_high - time_low)
echo slew $&edge $&moved $&time_low $&time_high $&step $&slope

* frozen state from the end of ph2 of conversion 2
let pins = v(xtb.vrefp) - v(xtb.vrefn)
meas tran vref find pins at = 591n
meas tran held_sump find v(xtb.xdut.sump) at = 591n
meas tran held_sumn find v(xtb.xdut.sumn) at = 591n
meas tran held_yp find v(xtb.xdut.yp) at = 591n
meas tran held_yn find v(xtb.xdut.yn) at = 591n
meas tran held_cmc find v(xtb.xdut.cmc) at = 591n
meas tran held_residue find residue at = 591n
meas tran held_outp find v(xtb.outp) at = 591n
meas tran held_outn find v(xtb.outn) at = 591n
echo reference $&vref $&held_residue

* drawn unit capacitors of the stage (lines added by lonmdac/blocks.py)

alterparam transient=0
alterparam hold_sump=$&held_sump
alterparam hold_sumn=$&held_sumn
alterparam hold_yp=$&held_yp
alterparam hold_yn=$&held_yn
alterparam hold_cmc=$&held_cmc
alterparam hold_residue=$&held_residue
alterparam start_outp=$&held_outp
alterparam start_outn=$&held_outn
reset
delete all
save v(xdv.outp) v(xdv.outn) v(xdi.outp) v(xdi.outn)
+ v.xdv.vprobep#branch v.xdv.vproben#branch v.xdi.vprobep#branch v.xdi.vproben#branch

* tian's method on the differential loop
ac dec 20 10 10g
let y1 = (v(xdv.outp) - v(xdv.outn)) / 2
let p1 = (i(v.xdv.vprobep) - i(v.xdv.vproben)) / 2
let y2 = (v(xdi.outp) - v(xdi.outn)) / 2
let p2 = (i(v.xdi.vprobep) - i(v.xdi.vproben)) / 2
let gain = -1 / (1 - 1 / (2 * (p1 * y2 - y1 * p2) + y1 + p2))
let magnitude = abs(gain)
let phase = 180 / pi * cph(gain)
let phase = phase - 360 * floor((phase[0] + 180) / 360)
meas ac crossover when magnitude = 1 fall = 1
meas ac crossing_phase find phase when magnitude = 1 fall = 1
meas ac low_gain find magnitude at = 100
let margin = 180 + crossing_phase
echo loop $&low_gain $&crossover $&margin

* device capacitance on the summing nodes (lines added by lonmdac/blocks.py)

* settling alone, without noise (a line added by lonmdac/blocks.py)

* differential output noise of one closed copy; noise stops without a word while a save list
* leaves its output out, and it needs an input source with an ac value (the loop probe here,
* which sets inoise only)
if $?settling = 0
  delete all
  noise v(xdv.outp, xdv.outn) v.xdv.vprobep dec 20 1k 10g 1

  * integrated noise, total and per generator; noise leaves its integrated plot current, and plot
  * names follow the number of analyses run before
  print all
end

* small-step responses from the frozen operating point, as the residue's change every 0.25 ns to
* 130 ns, written to response.data. They need 0.25 ns steps: 1 ns steps moved the linearised error
* by 5e-4 of the step after 35 ns
delete all
save v(xdv.outp) v(xdv.outn)
+ v(xdv.loadp) v(xdv.topp) v(xdv.loadn) v(xdv.topn) v(xdi.loadp) v(xdi.topp) v(xdi.loadn) v(xdi.topn)
tran 0.25n 140n 0 0.25n
let frozen_residue = v(xdv.outp)[0] - v(xdv.outn)[0]
echo frozen $&frozen_residue
let residue_dac = v(xdv.loadp) - v(xdv.topp) - v(xdv.loadn) + v(xdv.topn)
let residue_load = v(xdi.loadp) - v(xdi.topp) - v(xdi.loadn) + v(xdi.topn)
let change_dac = residue_dac - residue_dac[0]
let change_load = residue_load - residue_load[0]
meas tran dac_final find change_dac at = 140n
meas tran load_final find change_load at = 140n
echo response_final $&dac_final $&load_final
linearize change_dac change_load
set steps = $curplot
setplot new
let moment = {$steps}.time[0,520]
let dac = {$steps}.change_dac[0,520]
let load = {$steps}.change_load[0,520]
setscale moment
set wr_singlescale
set wr_vecnames
wrdata response.data dac load
.endc
.end
