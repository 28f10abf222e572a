lonmdac output offset and common mode at zero input
.include stage/lonmdac.spice
.include benches/testbed.spice
* 1 tohm and 0.1 ff from every node: the first lets the operating point converge with the nodes
* that float in power-down, the second keeps newton's method converging while the comparators
* fire or reset (doc/failures.rst); gmin of 1e-11 stays from an earlier cure. trtol of 14 and a
* 5 ns step limit take about a fifth off the run time and move residues by a few microvolts; klu
* is left out, because it failed the operating point of mismatch samples (doc/run_time.rst)
.options method=gear rshunt=1e12 cshunt=1e-16 gmin=1e-11 trtol=14

vsupply vdd 0 {vdd}
vclock1 clock1 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n 200n)
vclock2 clock2 0 pulse(0 {vdd} 97.5n 0.2n 0.2n 94.8n 200n)
* asleep at the start; the release at 90 ns starts the clocks at 200 ns through the init phase
vpd pd 0 pwl(0 {vdd} 90n {vdd} 90.2n 0)
vtest test 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
xtb vdd 0 sigp sign clock1 clock2 pd trim0 trim1 trim2 trim3 trim4 test
+ test test test test test test testbed

* zero differential input, mid-segment, so the code is 0 and the ideal residue is 0
vsigp sigp 0 0.6
vsign sign 0 0.6

.control
save v(xtb.loadp) v(xtb.loadn) v(xtb.topp) v(xtb.topn) v(xtb.outp) v(xtb.outn) v(xtb.vcm) v(xtb.nexttop) v(xtb.ph2)
+ v(xtb.d0) v(xtb.d1) v(xtb.d2) v(xtb.d3) v(xtb.d4) v(xtb.d5)
tran 5n 800n
let residue = v(xtb.loadp) - v(xtb.topp) - v(xtb.loadn) + v(xtb.topn)
let output = v(xtb.outp) - v(xtb.outn)
let common = (v(xtb.outp) + v(xtb.outn)) / 2 - v(xtb.vcm)

* the second and third conversions; the first runs through the init phase
foreach held 596e-9 796e-9
  let sampled = $held - 8e-9
  let late = $held - 50e-9
  * the residue as the next stage holds it, once its top plates have opened; the output beside it
  * as ph2 falls, before the next stage's own switches kick it
  meas tran offset_residue find residue when v(xtb.nexttop)=0.5 fall=1 from=$&late
  meas tran offset_output find output when v(xtb.ph2)=0.5 fall=1 from=$&late
  meas tran offset_common find common at=$&sampled
  meas tran offset_d2 find v(xtb.d2) at=$&sampled
  meas tran offset_d3 find v(xtb.d3) at=$&sampled
  let offset_mv = abs(offset_residue) / 4 * 1e3
  let common_mv = offset_common * 1e3
  let reading_uv = abs(offset_residue - offset_output) * 1e6
  echo decisions $&offset_d2 $&offset_d3
  echo "offset_mv = $&offset_mv"
  echo "common_mv = $&common_mv"
  echo "reading_uv = $&reading_uv"
end
.endc
.end
