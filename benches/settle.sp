lonmdac residue settling against a 400 ns amplify phase
.include stage/lonmdac.spice
.include benches/testbed.spice
* 1 tohm and 0.1 ff from every node: the first lets the operating point converge with the nodes
* that float in power-down, the second keeps newton's method converging while the comparators
* fire or reset (doc/failures.rst); gmin of 1e-11 and the 2 ns step limit stay from earlier cures.
* klu, trtol of 14 and a 5 ns limit moved the agree bench's model_match at ss_cold from 0.096 to
* 0.119 mV, over its 0.1 mV limit (doc/run_time.rst)
.options method=gear rshunt=1e12 cshunt=1e-16 gmin=1e-11
.param amplify=95n period={amplify + 105n}

vsupply vdd 0 {vdd}
vclock1 clock1 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n {period})
vclock2 clock2 0 pulse(0 {vdd} 97.5n 0.2n 0.2n {amplify - 0.2n} {period})
* asleep at the start; the release at 90 ns starts the clocks at 200 ns through the init phase
vpd pd 0 pwl(0 {vdd} 90n {vdd} 90.2n 0)
vtest test 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
xtb vdd 0 sigp sign clock1 clock2 pd trim0 trim1 trim2 trim3 trim4 test
+ test test test test test test testbed period={period}
bsigp sigp 0 v = 0.6 + 0.5 * v(fraction) * v(xtb.vrefsense)
bsign sign 0 v = 0.6 - 0.5 * v(fraction) * v(xtb.vrefsense)

* full scale of alternating sign, then smaller residues of both signs; one warm-up period
vfraction fraction 0 pwl(0 0.98 {period + 110n} 0.98 {period + 112n} -0.98
+ {2 * period + 110n} -0.98 {2 * period + 112n} 0.98 {3 * period + 110n} 0.98 {3 * period + 112n} -0.36
+ {4 * period + 110n} -0.36 {4 * period + 112n} 0.36)

.control
save v(xtb.loadp) v(xtb.loadn) v(xtb.topp) v(xtb.topn) v(xtb.outp) v(xtb.outn) v(xtb.nexttop)
foreach amplify 95e-9 400e-9
  alterparam amplify = $amplify
  reset
  let period = $amplify + 105e-9
  let stop = 6 * period
  * the long amplify phase is quiet, so its steps may grow to 10 ns
  let maxstep = 2e-9
  if $amplify > 100e-9
    let maxstep = 10e-9
  end
  tran 2n $&stop 0 $&maxstep
  let residue = v(xtb.loadp) - v(xtb.topp) - v(xtb.loadn) + v(xtb.topn)
  let output = v(xtb.outp) - v(xtb.outn)
  if $amplify < 100e-9
    wrdata settle_waveform output residue
  end
  let conversion = 1
  while conversion < 6
    * the residue as the next stage holds it, once its top plates have opened
    let late = conversion * period + $amplify + 60e-9
    meas tran settle_residue find residue when v(xtb.nexttop)=0.5 fall=1 from=$&late
    echo residue $amplify $&conversion $&settle_residue
    let conversion = conversion + 1
  end
end
.endc
.end
