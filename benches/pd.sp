lonmdac power-down current with the clock running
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
vpd pd 0 {vdd}
vtest test 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
xtb vdd 0 sigp sign clock1 clock2 pd trim0 trim1 trim2 trim3 trim4 test
+ test test test test test test testbed
vsigp sigp 0 sin(0.6 0.245 2.3meg)
vsign sign 0 sin(0.6 -0.245 2.3meg)

.control
* the core is simulated as extracted, flat, so the amplifier's nets are xota_gp and xota_gn
save vsupply#branch v.xtb.vrefp#branch v.xtb.vrefn#branch v.xtb.vcm#branch
+ v(xtb.xdut.xcore.xota_gp) v(xtb.xdut.xcore.xota_gn)
tran 5n 600n

* every pin by magnitude, so currents that leave through another pin cannot cancel. Asleep from the
* operating point, the current settles within one period: at ff and 125 c the averages over 200 to
* 400 ns and 1.0 to 1.2 us agree within 0.1% (doc/run_time.rst)
meas tran supply_a avg i(vsupply) from=200n to=600n
meas tran refp_a avg i(v.xtb.vrefp) from=200n to=600n
meas tran refn_a avg i(v.xtb.vrefn) from=200n to=600n
meas tran common_a avg i(v.xtb.vcm) from=200n to=600n
let supply_ua = abs(supply_a) * 1e6
let vrefp_ua = abs(refp_a) * 1e6
let vrefn_ua = abs(refn_a) * 1e6
let vcm_ua = abs(common_a) * 1e6
let current_ua = supply_ua + vrefp_ua + vrefn_ua + vcm_ua
echo "supply_ua = $&supply_ua"
echo "vrefp_ua = $&vrefp_ua"
echo "vrefn_ua = $&vrefn_ua"
echo "vcm_ua = $&vcm_ua"
echo "current_ua = $&current_ua"

* second-stage gates must sit at vdd, so the output devices are off
meas tran gate_p find v(xtb.xdut.xcore.xota_gp) at=600n
meas tran gate_n find v(xtb.xdut.xcore.xota_gn) at=600n
echo "second_stage_gate_v = $&gate_p"
echo "second_stage_gate_v = $&gate_n"
.endc
.end
