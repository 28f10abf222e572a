lonmdac conversion at test points around every threshold
.include stage/lonmdac.spice
.include benches/testbed.spice
* 1 tohm and 0.1 ff from every node: the first lets the operating point converge with the nodes
* that float in power-down, the second keeps newton's method converging while the comparators
* fire or reset (doc/failures.rst); gmin of 1e-11 and the 2 ns step limit stay from earlier cures.
* trtol of 14 and a 5 ns step limit would move the reading row by 5 uV (doc/run_time.rst)
.options method=gear rshunt=1e12 cshunt=1e-16 gmin=1e-11

* the first points alone with points below 18 (make sim)
.param points=18
.csparam points={points}

vsupply vdd 0 {vdd}
vclock1 clock1 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n 200n)
vclock2 clock2 0 pulse(0 {vdd} 97.5n 0.2n 0.2n 94.8n 200n)
* asleep at the start; the release at 90 ns starts the clocks at 200 ns through the init phase
vpd pd 0 pwl(0 {vdd} 90n {vdd} 90.2n 0)
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
xtb vdd 0 sigp sign clock1 clock2 pd trim0 trim1 trim2 trim3 trim4 test
+ force0 force1 force2 force3 force4 force5 testbed

* test points: a fraction of the pin vref plus an offset, one per period
bsigp sigp 0 v = 0.6 + 0.5 * (v(fraction) * v(xtb.vrefsense) + v(offset))
bsign sign 0 v = 0.6 - 0.5 * (v(fraction) * v(xtb.vrefsense) + v(offset))

* full scale, threshold +-2 mV, then four decisions forced one level off
vfraction fraction 0 pwl(
+ 0 0.98 510n 0.98 512n -0.98 710n -0.98 712n -0.625 1110n -0.625 1112n -0.375 1510n -0.375
+ 1512n -0.125 1910n -0.125 1912n 0.125 2310n 0.125 2312n 0.375 2710n 0.375 2712n 0.625 3110n 0.625
+ 3112n 0.125 3310n 0.125 3312n -0.125 3510n -0.125 3512n 0.625 3710n 0.625 3712n -0.375)
voffset offset 0 pwl(
+ 0 0 710n 0 712n 0.002 910n 0.002 912n -0.002 1110n -0.002 1112n 0.002 1310n 0.002 1312n -0.002
+ 1510n -0.002 1512n 0.002 1710n 0.002 1712n -0.002 1910n -0.002 1912n 0.002 2110n 0.002
+ 2112n -0.002 2310n -0.002 2312n 0.002 2510n 0.002 2512n -0.002 2710n -0.002 2712n 0.002
+ 2910n 0.002 2912n -0.002 3110n -0.002 3112n 0.04 3310n 0.04 3312n -0.04 3710n -0.04 3712n 0.04)
vtestpin test 0 pwl(
+ 0 0 3210n 0 3212n {vdd})
vforce0 force0 0 pwl(
+ 0 0 3210n 0 3212n {vdd})
vforce1 force1 0 pwl(
+ 0 0 3210n 0 3212n {vdd} 3810n {vdd} 3812n 0)
vforce2 force2 0 pwl(
+ 0 0 3210n 0 3212n {vdd} 3810n {vdd} 3812n 0)
vforce3 force3 0 pwl(
+ 0 0 3610n 0 3612n {vdd} 3810n {vdd} 3812n 0)
vforce4 force4 0 pwl(
+ 0 0 3610n 0 3612n {vdd} 3810n {vdd} 3812n 0)
vforce5 force5 0 pwl(
+ 0 0 3610n 0 3612n {vdd} 3810n {vdd} 3812n 0)

.control
save v(xtb.inp) v(xtb.inn) v(xtb.vrefp) v(xtb.vrefn) v(xtb.loadp) v(xtb.loadn) v(xtb.topp) v(xtb.topn)
+ v(xtb.outp) v(xtb.outn) v(xtb.nexttop) v(xtb.ph2) v(xtb.d0) v(xtb.d1) v(xtb.d2) v(xtb.d3) v(xtb.d4) v(xtb.d5)
let stop = (points + 2) * 200e-9
tran 2n $&stop
let vin = v(xtb.inp) - v(xtb.inn)
let vref = v(xtb.vrefp) - v(xtb.vrefn)
let residue = v(xtb.loadp) - v(xtb.topp) - v(xtb.loadn) + v(xtb.topn)
let output = v(xtb.outp) - v(xtb.outn)

* one record a period after the two warm-up periods
let period = 2
while period < points + 2
  let sampled = period * 200e-9 + 94e-9
  let decided = period * 200e-9 + 185e-9
  let settled = period * 200e-9 + 192e-9
  let late = period * 200e-9 + 150e-9
  meas tran sample_vin find vin at=$&sampled
  meas tran sample_vref find vref at=$&settled
  * the residue as the next stage holds it, once its top plates have opened; the output beside it
  * as ph2 falls, before the next stage's own switches kick it
  meas tran sample_residue find residue when v(xtb.nexttop)=0.5 fall=1 from=$&late
  meas tran sample_output find output when v(xtb.ph2)=0.5 fall=1 from=$&late
  meas tran sample_d0 find v(xtb.d0) at=$&decided
  meas tran sample_d1 find v(xtb.d1) at=$&decided
  meas tran sample_d2 find v(xtb.d2) at=$&decided
  meas tran sample_d3 find v(xtb.d3) at=$&decided
  meas tran sample_d4 find v(xtb.d4) at=$&decided
  meas tran sample_d5 find v(xtb.d5) at=$&decided
  * their difference in full precision, not from two six-digit echoes
  let sample_difference = sample_residue - sample_output
  echo sample $&period $&sample_vin $&sample_vref $&sample_residue $&sample_output $&sample_difference $&sample_d0 $&sample_d1 $&sample_d2 $&sample_d3 $&sample_d4 $&sample_d5
  let period = period + 1
end
.endc
.end
