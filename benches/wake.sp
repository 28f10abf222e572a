lonmdac wake-up: releases in the gap before a ph2 edge, in ph1 and before a ph1 edge
.include stage/lonmdac.spice
.include benches/testbed.spice
* 1 tohm and 0.1 ff from every node: the first lets the operating point converge with the nodes
* that float in power-down, the second keeps newton's method converging while the comparators
* fire or reset (doc/failures.rst); gmin of 1e-11 and the 2 ns step limit stay from earlier cures.
* with a charge tolerance of 0.1 pc, trtol of 14 and a 5 ns limit two corners stopped with a time
* step too small (doc/run_time.rst)
.options method=gear rshunt=1e12 cshunt=1e-16 gmin=1e-11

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

* input at 0.9 vref
bsigp sigp 0 v = 0.6 + 0.45 * v(xtb.vrefsense)
bsign sign 0 v = 0.6 - 0.45 * v(xtb.vrefsense)

* asleep from the operating point; releases 1 ns before a ph2 edge (after ph1 has fallen, so it is
* taken one period later), 5.5 ns before one (while ph1 is still high, so it is taken at that edge)
* and 1 ns before a ph1 edge
vpd pd 0 pwl(0 {vdd} 296.5n {vdd} 296.7n 0 1310n 0 1310.2n {vdd}
+ 1892n {vdd} 1892.2n 0 2710n 0 2710.2n {vdd} 3399n {vdd} 3399.2n 0)

.control
save v(xtb.loadp) v(xtb.loadn) v(xtb.topp) v(xtb.topn) v(xtb.outp) v(xtb.outn) v(xtb.nexttop)
save v(xtb.vcm) v(xtb.xdut.init)
tran 2n 4.2u
let residue = v(xtb.loadp) - v(xtb.topp) - v(xtb.loadn) + v(xtb.topn)
let common = (v(xtb.outp) + v(xtb.outn)) / 2

* every residue of each awake window, as the next stage holds it once its top plates have opened
let window = 0
foreach release 296.5e-9 1892e-9 3399e-9
  let window = window + 1
  echo release $&window $release
  let held = 0
  if window = 1
    let held = 796e-9
  end
  if window = 2
    let held = 2196e-9
  end
  if window = 3
    let held = 3796e-9
  end
  let last = held + 400e-9
  while held <= last + 1e-9
    let sampled = held - 8e-9
    let late = held - 50e-9
    meas tran wake_residue find residue when v(xtb.nexttop)=0.5 fall=1 from=$&late
    meas tran wake_common find common at=$&sampled
    echo residue $&window $&held $&wake_residue $&wake_common
    let held = held + 200e-9
  end
end

* outputs against vcm where the next stage samples them, as ph2 falls, while asleep (from one
* period after pd rises) and from each release until init; the peaks between are its comparators'
* kickback and are printed only
let hold_common = (v(xtb.outp) + v(xtb.outn)) / 2 - v(xtb.vcm)
let hold_differential = v(xtb.outp) - v(xtb.outn)
let window = 0
foreach release 296.5e-9 1892e-9 3399e-9
  let window = window + 1
  let asleep = 0
  if window = 2
    let asleep = 1510e-9
  end
  if window = 3
    let asleep = 2910e-9
  end
  meas tran init_rise when v(xtb.xdut.init)=0.5 rise=1 from=$release
  echo init $&window $&init_rise
  let instant = 192.5e-9
  while instant < init_rise
    if instant > asleep
      meas tran sampled_common find hold_common at=$&instant
      meas tran sampled_differential find hold_differential at=$&instant
      echo hold $&window $&instant $&sampled_common $&sampled_differential
    end
    let instant = instant + 200e-9
  end
  meas tran peak_common_high max hold_common from=$&asleep to=$&init_rise
  meas tran peak_common_low min hold_common from=$&asleep to=$&init_rise
  meas tran peak_differential_high max hold_differential from=$&asleep to=$&init_rise
  meas tran peak_differential_low min hold_differential from=$&asleep to=$&init_rise
end
.endc
.end
