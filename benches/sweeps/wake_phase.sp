lonmdac wake-up time against the phase of the release
.include stage/lonmdac.spice
.include benches/testbed.spice
* 1 tohm and 0.1 ff from every node: the first lets the operating point converge with the nodes
* that float in power-down, the second keeps newton's method converging while the comparators
* fire or reset (doc/failures.rst); gmin of 1e-11 and the 2 ns step limit stay from earlier cures
.options method=gear rshunt=1e12 cshunt=1e-16 gmin=1e-11
* phase of the release in ns after a ph1 rising edge; ph2 rises at 97.5 ns
.param phase=92

vsupply vdd 0 {vdd}
vclock1 clock1 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n 200n)
vclock2 clock2 0 pulse(0 {vdd} 97.5n 0.2n 0.2n 94.8n 200n)
vtest test 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
xtb vdd 0 sigp sign clock1 clock2 pd trim0 trim1 trim2 trim3 trim4 test
+ test test test test test test testbed

* input at 0.9 vref; asleep from the operating point, released once
bsigp sigp 0 v = 0.6 + 0.45 * v(xtb.vrefsense)
bsign sign 0 v = 0.6 - 0.45 * v(xtb.vrefsense)
vphase phase_value 0 {phase}
vpd pd 0 pwl(0 {vdd} {1000n + phase * 1n} {vdd} {1000.2n + phase * 1n} 0)

.control
save v(phase_value) v(xtb.loadp) v(xtb.loadn) v(xtb.topp) v(xtb.topn) v(xtb.outp) v(xtb.outn) v(xtb.nexttop)
tran 2n 2.6u
let residue = v(xtb.loadp) - v(xtb.topp) - v(xtb.loadn) + v(xtb.topn)
let common = (v(xtb.outp) + v(xtb.outn)) / 2
let release = 1000e-9 + v(phase_value)[0] * 1e-9
echo release 1 $&release
let held = 1196e-9
while held <= 2596e-9
  let sampled = held - 8e-9
  * no residue can come sooner than one ph1 and one ph2 after the release
  if held > release + 290e-9
    let late = held - 50e-9
    meas tran wake_residue find residue when v(xtb.nexttop)=0.5 fall=1 from=$&late
    meas tran wake_common find common at=$&sampled
    echo residue 1 $&held $&wake_residue $&wake_common
  end
  let held = held + 200e-9
end
.endc
.end
