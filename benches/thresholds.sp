lonmdac effective sub-ADC thresholds by bisection in the stage
.include stage/lonmdac.spice
.include benches/testbed.spice
* 1 tohm and 0.1 ff from every node: the first lets the operating point converge with the nodes
* that float in power-down, the second keeps newton's method converging while the comparators
* fire or reset (doc/failures.rst); gmin of 1e-11 stays from an earlier cure. trtol of 14 and a
* 5 ns step limit take about a fifth off the run time; klu failed the operating point of a mismatch
* sample. A charge tolerance of 0.1 pc would take
* more, but it exceeds the charge on the comparators' 50 ff holding capacitors and moved thresholds
* by up to 30 mV at ss_cold with larger hold switches (doc/run_time.rst)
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

* period p tests comparator ((p - 1) mod 6) + 1 at its ideal threshold plus its offset e1 to e6;
* the input moves 35 ns before ph1, so the amplifier sees full steps as in use
vselect1 select1 0 pulse(0 1 164n 2n 2n 198n 1200n)
vselect2 select2 0 pulse(0 1 364n 2n 2n 198n 1200n)
vselect3 select3 0 pulse(0 1 564n 2n 2n 198n 1200n)
vselect4 select4 0 pulse(0 1 764n 2n 2n 198n 1200n)
vselect5 select5 0 pulse(0 1 964n 2n 2n 198n 1200n)
vselect6 select6 0 pulse(0 1 1164n 2n 2n 198n 1200n)
btarget target 0 v = v(select1) * (-0.625 * v(xtb.vrefsense) + v(e1))
+ + v(select2) * (-0.375 * v(xtb.vrefsense) + v(e2)) + v(select3) * (-0.125 * v(xtb.vrefsense) + v(e3))
+ + v(select4) * (0.125 * v(xtb.vrefsense) + v(e4)) + v(select5) * (0.375 * v(xtb.vrefsense) + v(e5))
+ + v(select6) * (0.625 * v(xtb.vrefsense) + v(e6))
bsigp sigp 0 v = 0.6 + 0.5 * v(target)
bsign sign 0 v = 0.6 - 0.5 * v(target)

* bisection: in ph2 of each period, 25 mA per volt of step for 40 ns moves the tested offset on
* 1 nF by one step, down when the decision is high; steps of 20 and 10 mV, so three tests leave
* a bracket of 10 mV within +-30 mV of the ideal threshold
.param first_step=20m
vwindow window 0 pulse(0 1 120n 1n 1n 39n 200n)
vstep step 0 pwl(0 {first_step} 1399n {first_step} 1401n {first_step / 2})
ce1 e1 0 1n
ce2 e2 0 1n
ce3 e3 0 1n
ce4 e4 0 1n
ce5 e5 0 1n
ce6 e6 0 1n
bmove1 0 e1 i = -25m * v(step) * v(window) * v(select1) * tanh((v(xtb.d0) - {vdd} / 2) / 0.02)
bmove2 0 e2 i = -25m * v(step) * v(window) * v(select2) * tanh((v(xtb.d1) - {vdd} / 2) / 0.02)
bmove3 0 e3 i = -25m * v(step) * v(window) * v(select3) * tanh((v(xtb.d2) - {vdd} / 2) / 0.02)
bmove4 0 e4 i = -25m * v(step) * v(window) * v(select4) * tanh((v(xtb.d3) - {vdd} / 2) / 0.02)
bmove5 0 e5 i = -25m * v(step) * v(window) * v(select5) * tanh((v(xtb.d4) - {vdd} / 2) / 0.02)
bmove6 0 e6 i = -25m * v(step) * v(window) * v(select6) * tanh((v(xtb.d5) - {vdd} / 2) / 0.02)

.control
save v(xtb.inp) v(xtb.inn) v(xtb.vrefp) v(xtb.vrefn)
+ v(xtb.d0) v(xtb.d1) v(xtb.d2) v(xtb.d3) v(xtb.d4) v(xtb.d5)
tran 5n 3.8u
let vin = v(xtb.inp) - v(xtb.inn)
let vref = v(xtb.vrefp) - v(xtb.vrefn)

* one record a period: comparator tested, input before ph1 falls, pin vref at the end of ph2, and
* d[5:0] 5 ns after ph2 rises, where they must already be valid
let period = 1
while period < 19
  let comparator = period - 6 * floor((period - 1) / 6)
  let sampled = period * 200e-9 + 94e-9
  let decided = period * 200e-9 + 102.5e-9
  let settled = period * 200e-9 + 192e-9
  meas tran test_vin find vin at=$&sampled
  meas tran test_vref find vref at=$&settled
  meas tran test_d0 find v(xtb.d0) at=$&decided
  meas tran test_d1 find v(xtb.d1) at=$&decided
  meas tran test_d2 find v(xtb.d2) at=$&decided
  meas tran test_d3 find v(xtb.d3) at=$&decided
  meas tran test_d4 find v(xtb.d4) at=$&decided
  meas tran test_d5 find v(xtb.d5) at=$&decided
  echo bisection $&period $&comparator $&test_vin $&test_vref $&test_d0 $&test_d1 $&test_d2 $&test_d3 $&test_d4 $&test_d5
  let period = period + 1
end
.endc
.end
