lonmdac comparators' held inputs against the sampled input, with a -1 dBFS sine through each threshold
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

* a -1 dbfs sine at 2.489 mhz that crosses comparator k's threshold (2k - 7) vref / 8 at the pin vref,
* rising for odd k and falling for even k, at the sampling instant of period k + 1; between
* conversions the sine jumps in ph2, 110 ns into the period, as conv's test points do; the clamp
* keeps asin defined while the operating point steps gmin
.param amplitude=0.4455 frequency=2.489e6 pi=3.14159265359
vcenter center 0 pwl(
+ 0 495.3n 510n 495.3n 512n 695.3n 710n 695.3n 712n 895.3n 910n 895.3n
+ 912n 1095.3n 1110n 1095.3n 1112n 1295.3n 1310n 1295.3n 1312n 1495.3n)
vfraction fraction 0 pwl(
+ 0 -0.625 510n -0.625 512n -0.375 710n -0.375 712n -0.125 910n -0.125
+ 912n 0.125 1110n 0.125 1112n 0.375 1310n 0.375 1312n 0.625)
vdirection direction 0 pwl(
+ 0 1 510n 1 512n -1 710n -1 712n 1 910n 1
+ 912n -1 1110n -1 1112n 1 1310n 1 1312n -1)
bsine sine 0 v = {amplitude} * sin(2 * {pi} * {frequency} * (time - v(center)) + {pi} / 2
+ - v(direction) * ({pi} / 2 - asin(min(max(v(fraction) * v(xtb.vrefsense) / {amplitude}, -0.9), 0.9))))
bsigp sigp 0 v = 0.6 + 0.5 * v(sine)
bsign sign 0 v = 0.6 - 0.5 * v(sine)

.control
save v(vdd) v(xtb.inp) v(xtb.inn) v(xtb.vrefp) v(xtb.vrefn) v(xtb.loadp) v(xtb.loadn) v(xtb.topp) v(xtb.topn)
+ v(xtb.nexttop) v(xtb.d0) v(xtb.d1) v(xtb.d2) v(xtb.d3) v(xtb.d4) v(xtb.d5) v(direction) v(fraction)
+ v(xtb.xdut.bcfp) v(xtb.xdut.bcfn) v(xtb.xdut.p1a) v(xtb.xdut.cmp)
+ v(xtb.xdut.t3) v(xtb.xdut.t5) v(xtb.xdut.t7) v(xtb.xdut.t9) v(xtb.xdut.t11) v(xtb.xdut.t13)
+ v(xtb.xdut.xcomp1.heldinp) v(xtb.xdut.xcomp1.heldinn) v(xtb.xdut.xcomp1.heldrefp) v(xtb.xdut.xcomp1.heldrefn)
+ v(xtb.xdut.xcomp2.heldinp) v(xtb.xdut.xcomp2.heldinn) v(xtb.xdut.xcomp2.heldrefp) v(xtb.xdut.xcomp2.heldrefn)
+ v(xtb.xdut.xcomp3.heldinp) v(xtb.xdut.xcomp3.heldinn) v(xtb.xdut.xcomp3.heldrefp) v(xtb.xdut.xcomp3.heldrefn)
+ v(xtb.xdut.xcomp4.heldinp) v(xtb.xdut.xcomp4.heldinn) v(xtb.xdut.xcomp4.heldrefp) v(xtb.xdut.xcomp4.heldrefn)
+ v(xtb.xdut.xcomp5.heldinp) v(xtb.xdut.xcomp5.heldinn) v(xtb.xdut.xcomp5.heldrefp) v(xtb.xdut.xcomp5.heldrefn)
+ v(xtb.xdut.xcomp6.heldinp) v(xtb.xdut.xcomp6.heldinn) v(xtb.xdut.xcomp6.heldrefp) v(xtb.xdut.xcomp6.heldrefn)
+ v(xtb.xdut.xcomp1.clkb) v(xtb.xdut.xcomp2.clkb) v(xtb.xdut.xcomp3.clkb) v(xtb.xdut.xcomp4.clkb)
+ v(xtb.xdut.xcomp5.clkb) v(xtb.xdut.xcomp6.clkb)
tran 5n 1.6u
let half = v(vdd)[0] / 2
let input = v(xtb.inp) - v(xtb.inn)
let plates = v(xtb.xdut.bcfp) - v(xtb.xdut.bcfn)
let vref = v(xtb.vrefp) - v(xtb.vrefn)
let residue = v(xtb.loadp) - v(xtb.topp) - v(xtb.loadn) + v(xtb.topn)

* taps of comparators 1 to 6: refp, refn
let tapp1 = v(xtb.xdut.t13)
let tapn1 = v(xtb.xdut.t3)
let tapp2 = v(xtb.xdut.t11)
let tapn2 = v(xtb.xdut.t5)
let tapp3 = v(xtb.xdut.t9)
let tapn3 = v(xtb.xdut.t7)
let tapp4 = v(xtb.xdut.t7)
let tapn4 = v(xtb.xdut.t9)
let tapp5 = v(xtb.xdut.t5)
let tapn5 = v(xtb.xdut.t11)
let tapp6 = v(xtb.xdut.t3)
let tapn6 = v(xtb.xdut.t13)

* the mdac's sample is read from its residue, (residue + d vref) / 4, and the bottom plates and pins
* as p1a falls are printed beside it. A moving input drives current through the top-plate switches,
* so the top plates stand a few millivolts apart as they open and the charge held is that of the
* input about 1 ns earlier at ss_cold; the plates' difference alone misses that. Comparator k holds
* its own input once its switches are off, read as its inverted clock falls through half the supply,
* referred through its held taps: the clock's feedthrough lifts all four held nodes alike at the
* threshold, and the comparator compares the two held differences. lag is positive when the held
* input is behind the mdac's sample
let worst = 0
let failures = 0
let comparator = 1
while comparator < 7
  let start = (comparator + 1) * 200e-9 + 90e-9
  let late = (comparator + 1) * 200e-9 + 150e-9
  let decided = (comparator + 1) * 200e-9 + 185e-9
  let settled = (comparator + 1) * 200e-9 + 192e-9
  let sampled = 0
  let opened = 0
  let sample_residue = 1e3
  meas tran sampled when v(xtb.xdut.p1a)=$&half fall=1 from=$&start
  meas tran opened when v(xtb.xdut.xcomp{$&comparator}.clkb)=$&half fall=1 from=$&start
  meas tran sample_residue find residue when v(xtb.nexttop)=0.5 fall=1 from=$&late
  if sampled > start
    if opened > start
      if abs(sample_residue) < 1
        let held = v(xtb.xdut.xcomp{$&comparator}.heldinp) - v(xtb.xdut.xcomp{$&comparator}.heldinn)
        + - v(xtb.xdut.xcomp{$&comparator}.heldrefp) + v(xtb.xdut.xcomp{$&comparator}.heldrefn)
        let raw = v(xtb.xdut.xcomp{$&comparator}.heldinp) - v(xtb.xdut.xcomp{$&comparator}.heldinn)
        let tap = tapp{$&comparator} - tapn{$&comparator}
        meas tran sample_plates find plates at=$&sampled
        meas tran sample_pins find input at=$&sampled
        meas tran sample_tap find tap at=$&sampled
        meas tran sample_held find held at=$&opened
        meas tran sample_raw find raw at=$&opened
        meas tran sample_direction find v(direction) at=$&sampled
        meas tran sample_fraction find v(fraction) at=$&sampled
        meas tran sample_vref find vref at=$&settled
        let ones = 0
        foreach bit 0 1 2 3 4 5
          meas tran sample_bit find v(xtb.d{$bit}) at=$&decided
          if sample_bit > half
            let ones = ones + 1
          end
        end
        let code = ones - 3
        let from_residue = (sample_residue + code * sample_vref) / 4 * 1000
        let plates_mv = sample_plates * 1000
        let pins_mv = sample_pins * 1000
        let threshold_mv = sample_fraction * sample_vref * 1000
        let held_mv = (sample_held + sample_tap) * 1000
        let raw_mv = sample_raw * 1000
        let lag = sample_direction * (from_residue - held_mv)
        let worst = max(worst, abs(lag))
        let delay = (opened - sampled) * 1e9
        echo comparator $&comparator threshold $&threshold_mv sampled $&from_residue plates $&plates_mv pins $&pins_mv held $&held_mv raw $&raw_mv lag $&lag opened_after_p1a_ns $&delay
      else
        let failures = failures + 1
      end
    else
      let failures = failures + 1
    end
  else
    let failures = failures + 1
  end
  let comparator = comparator + 1
end
if failures = 0
  echo "lag_mv = $&worst"
else
  echo "tracking: $&failures of 6 conversions could not be read"
end
.endc
.end
