lonmdac active power with a full-scale input near nyquist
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

* 0.98 of full scale at 2.3 MHz
vsigp sigp 0 sin(0.6 0.245 2.3meg)
vsign sign 0 sin(0.6 -0.245 2.3meg)

.control
save v(vdd) vsupply#branch v(xtb.vrefp) v(xtb.vrefn) v(xtb.vcm) v.xtb.vrefp#branch v.xtb.vrefn#branch v.xtb.vcm#branch
tran 5n 2.4u

* power into each pin, reference pins by magnitude
let supply = -v(vdd) * i(vsupply)
let refp = -v(xtb.vrefp) * i(v.xtb.vrefp)
let refn = -v(xtb.vrefn) * i(v.xtb.vrefn)
let common = -v(xtb.vcm) * i(v.xtb.vcm)
meas tran supply_w avg supply from=400n to=2400n
meas tran refp_w avg refp from=400n to=2400n
meas tran refn_w avg refn from=400n to=2400n
meas tran common_w avg common from=400n to=2400n
let active_mw = (supply_w + abs(refp_w) + abs(refn_w) + abs(common_w)) * 1e3
let supply_mw = supply_w * 1e3
let reference_mw = (abs(refp_w) + abs(refn_w) + abs(common_w)) * 1e3
echo "supply_mw = $&supply_mw"
echo "reference_mw = $&reference_mw"
echo "active_mw = $&active_mw"
.endc
.end
