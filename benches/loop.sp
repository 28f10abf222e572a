lonmdac amplify-phase loop gain, differential and common mode, by tian's method
.include stage/lonmdac.spice
.include benches/testbed.spice
* 1 tohm and 0.1 ff from every node: the first lets the operating point converge with the nodes
* that float in power-down, the second keeps newton's method converging while the comparators
* fire or reset (doc/failures.rst); gmin of 1e-11 stays from earlier cures. ac keeps its operating
* point, so each code solves one
.options method=gear rshunt=1e12 cshunt=1e-16 gmin=1e-11 keepopinfo

.param transient=1 bit0=0 bit1=0 bit2=0 bit3=0 bit4=1
.param hold_sump=0.35 hold_sumn=0.35 hold_yp=0.6 hold_yn=0.6 hold_cmc=0.45

vsupply vdd 0 {vdd}

* the transient circuit, then, after a reset with transient=0, the frozen one
.if (transient == 1)
* transient: decision forced to 0, residue about 0.4 vref, trim code 16, 0, 16, 31 in periods 1 to 4
vclock1 clock1 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n 200n)
vclock2 clock2 0 pulse(0 {vdd} 97.5n 0.2n 0.2n 94.8n 200n)
vpd pd 0 pwl(0 {vdd} 90n {vdd} 90.2n 0)
vtest test 0 {vdd}
vhigh high 0 {vdd}
vtrim0 trim0 0 pwl(0 0 810n 0 812n {vdd})
vtrim1 trim1 0 pwl(0 0 810n 0 812n {vdd})
vtrim2 trim2 0 pwl(0 0 810n 0 812n {vdd})
vtrim3 trim3 0 pwl(0 0 810n 0 812n {vdd})
vtrim4 trim4 0 pwl(0 {vdd} 410n {vdd} 412n 0 610n 0 612n {vdd})
xtb vdd 0 sigp sign clock1 clock2 pd trim0 trim1 trim2 trim3 trim4 test
+ high high high 0 0 0 testbed
bsigp sigp 0 v = 0.6 + 0.05 * v(xtb.vrefsense)
bsign sign 0 v = 0.6 - 0.05 * v(xtb.vrefsense)

.else
vcode0 code0 0 {bit0 * vdd}
vcode1 code1 0 {bit1 * vdd}
vcode2 code2 0 {bit2 * vdd}
vcode3 code3 0 {bit3 * vdd}
vcode4 code4 0 {bit4 * vdd}
vholdsump holdsump 0 {hold_sump}
vholdsumn holdsumn 0 {hold_sumn}
vholdyp holdyp 0 {hold_yp}
vholdyn holdyn 0 {hold_yn}
vholdcmc holdcmc 0 {hold_cmc}

* six copies, so that one ac run gives both injections of all three loops
xdv vdd 0 code0 code1 code2 code3 code4 holdsump holdsumn holdyp holdyn holdcmc frozen voltagep=1 voltagen=-1
xdi vdd 0 code0 code1 code2 code3 code4 holdsump holdsumn holdyp holdyn holdcmc frozen currentp=1 currentn=-1
xcv vdd 0 code0 code1 code2 code3 code4 holdsump holdsumn holdyp holdyn holdcmc frozen voltagep=1 voltagen=1
xci vdd 0 code0 code1 code2 code3 code4 holdsump holdsumn holdyp holdyn holdcmc frozen currentp=1 currentn=1
xfv vdd 0 code0 code1 code2 code3 code4 holdsump holdsumn holdyp holdyn holdcmc frozen firstvoltage=1
xfi vdd 0 code0 code1 code2 code3 code4 holdsump holdsumn holdyp holdyn holdcmc frozen firstcurrent=1
.endif

* frozen amplify state: ph2 and ph2d high, ph1 phases low, decisions forced
.subckt frozen vdd vss code0 code1 code2 code3 code4 holdsump holdsumn holdyp holdyn holdcmc
+ voltagep=0 voltagen=0 currentp=0 currentn=0 firstvoltage=0 firstcurrent=0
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
+ vss high vss high vss vss high code0 code1 code2 code3 code4 ibota ibcmfb vss high cmd cmdin core
xsamplep vdd vss inp vss high high bcfp bp1 bp2 bp3 bp4 bp5 bp6 bootsw
xsamplen vdd vss inn vss high high bcfn bn1 bn2 bn3 bn4 bn5 bn6 bootsw
xdrive1 vdd vss vss vss high high vss high vss vrefp vrefn bp1 bn1 d0 dacdrv
xdrive2 vdd vss vss vss high high vss high vss vrefp vrefn bp2 bn2 d1 dacdrv
xdrive3 vdd vss vss vss high high vss high vss vrefp vrefn bp3 bn3 d2 dacdrv
xdrive4 vdd vss vss vss high vss vss high vss vrefp vrefn bp4 bn4 d3 dacdrv
xdrive5 vdd vss vss vss high vss vss high vss vrefp vrefn bp5 bn5 d4 dacdrv
xdrive6 vdd vss vss vss high vss vss high vss vrefp vrefn bp6 bn6 d5 dacdrv

* loop break at the amplifier outputs: + side on the load, - side on the amplifier
vprobep outp otap dc 0 ac {voltagep}
vproben outn otan dc 0 ac {voltagen}
iprobep vss outp dc 0 ac {currentp}
iproben vss outn dc 0 ac {currentn}

* first-stage common-mode loop broken between its amplifier (cmd) and the current sources (cmdin)
vprobefirst cmdin cmd dc 0 ac {firstvoltage}
iprobefirst vss cmdin dc 0 ac {firstcurrent}

* capacitor-only nodes held at their transient values through 10 meg, not 1 tohm: gate current of
* 10 to 30 pA would move a node held through 1 tohm by volts, and cmc by enough to shift the output
* common mode by tens of mV; every hold pole stays under 100 kHz, far below both crossovers
rholdsump sump holdsump 10meg
rholdsumn sumn holdsumn 10meg
rholdyp yp holdyp 10meg
rholdyn yn holdyn 10meg
rholdcmc cmc holdcmc 10meg

* next stage in its sampling phase
xnext vdd vss outp outn high high vss vss topp topn loadp loadn nextstage
.ends frozen

.control
* trtol of 14 and a 5 ns step limit for the transient; klu is left out, because the frozen
* operating point of code 31 diverged under it
option trtol=14
save v(xtb.outp) v(xtb.outn) v(xtb.xdut.sump) v(xtb.xdut.sumn) v(xtb.xdut.yp) v(xtb.xdut.yn) v(xtb.xdut.cmc)
tran 2n 1u 0 5n
let common = (v(xtb.outp) + v(xtb.outn)) / 2

* one frozen state per trim code, at the end of ph2 of periods 2, 3 and 4
foreach code 0 16 31
  setplot tran1
  let freeze = 591e-9
  set low = 0
  set top = 0
  if $code = 16
    let freeze = 791e-9
    set top = 1
  end
  if $code = 31
    let freeze = 991e-9
    set low = 1
    set top = 1
  end
  meas tran held_sump find v(xtb.xdut.sump) at=$&freeze
  meas tran held_sumn find v(xtb.xdut.sumn) at=$&freeze
  meas tran held_yp find v(xtb.xdut.yp) at=$&freeze
  meas tran held_yn find v(xtb.xdut.yn) at=$&freeze
  meas tran held_cmc find v(xtb.xdut.cmc) at=$&freeze
  meas tran transient_common find common at=$&freeze
  set transient = "$&transient_common"
  alterparam transient=0
  alterparam hold_sump=$&held_sump
  alterparam hold_sumn=$&held_sumn
  alterparam hold_yp=$&held_yp
  alterparam hold_yn=$&held_yn
  alterparam hold_cmc=$&held_cmc
  alterparam bit0=$low
  alterparam bit1=$low
  alterparam bit2=$low
  alterparam bit3=$low
  alterparam bit4=$top
  reset
  delete all
  save v(xdv.outp) v(xdv.outn) v(xdi.outp) v(xdi.outn) v(xcv.outp) v(xcv.outn) v(xci.outp) v(xci.outn)
  + v.xdv.vprobep#branch v.xdv.vproben#branch v.xdi.vprobep#branch v.xdi.vproben#branch
  + v.xcv.vprobep#branch v.xcv.vproben#branch v.xci.vprobep#branch v.xci.vproben#branch
  + v(xfv.cmdin) v(xfi.cmdin) v.xfv.vprobefirst#branch v.xfi.vprobefirst#branch

  ac dec 20 10k 10g
  set loop = $curplot
  setplot previous
  let dc_common = (v(xdv.outp) + v(xdv.outn)) / 2
  let common_gap_mv = (dc_common - $transient) * 1e3
  echo code $code: common mode $transient V in the transient, $&dc_common V at the frozen operating point
  echo "common_gap_mv = $&common_gap_mv"
  setplot $loop
  foreach weight -1 1 0
    let y1 = (v(xdv.outp) + $weight * v(xdv.outn)) / 2
    let p1 = (i(v.xdv.vprobep) + $weight * i(v.xdv.vproben)) / 2
    let y2 = (v(xdi.outp) + $weight * v(xdi.outn)) / 2
    let p2 = (i(v.xdi.vprobep) + $weight * i(v.xdi.vproben)) / 2
    if $weight = 1
      let y1 = (v(xcv.outp) + v(xcv.outn)) / 2
      let p1 = (i(v.xcv.vprobep) + i(v.xcv.vproben)) / 2
      let y2 = (v(xci.outp) + v(xci.outn)) / 2
      let p2 = (i(v.xci.vprobep) + i(v.xci.vproben)) / 2
    end
    if $weight = 0
      let y1 = v(xfv.cmdin)
      let p1 = i(v.xfv.vprobefirst)
      let y2 = v(xfi.cmdin)
      let p2 = i(v.xfi.vprobefirst)
    end
    let gain = -1 / (1 - 1 / (2 * (p1 * y2 - y1 * p2) + y1 + p2))
    let magnitude = abs(gain)
    let phase = 180 / pi * cph(gain)
    let phase = phase - 360 * floor((phase[0] + 180) / 360)
    meas ac crossover when magnitude = 1 fall = 1
    meas ac crossing_phase find phase when magnitude = 1 fall = 1
    meas ac low_gain find magnitude at = 100k
    let margin = 180 + crossing_phase
    let crossover_mhz = crossover / 1e6
    let low_gain_db = 20 * log10(low_gain)
    if $weight = -1
      wrdata loop_gain_$code magnitude phase
      echo code $code differential loop: $&low_gain_db dB at 100 kHz, crossover $&crossover_mhz MHz
      echo "pm_deg = $&margin"
    end
    if $weight = 1
      echo code $code output common-mode loop: $&low_gain_db dB at 100 kHz, crossover $&crossover_mhz MHz
      echo "cm_pm_deg = $&margin"
    end
    if $weight = 0
      echo code $code first-stage common-mode loop: $&low_gain_db dB at 100 kHz, crossover $&crossover_mhz MHz
      echo "cm_pm_deg = $&margin"
    end
  end
end
.endc
.end
