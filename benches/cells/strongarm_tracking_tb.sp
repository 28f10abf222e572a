strongarm tracking: held input against a -1 dBFS 2.489 MHz sine crossing the threshold at the clock edge
.include build/corner_tt.spice
.include build/cells/strongarm.spice

vdd vdd 0 {vdd}
bhalf half 0 v = v(vdd) / 2
vclk clk 0 pulse(0 {vdd} 5n 80p 80p 10n 100n)

* the clock decides once at 5 ns and rises again after 90 ns of tracking, as the held inputs
* track in ph1 of the stage; each trial's sine crosses its threshold rising or falling as the
* clock crosses half the supply at 105.04 ns
.param amplitude=0.4455 frequency=2.489e6 edge=105.04n pi=3.14159265359
.subckt trial vdd clk threshold=0.0625 direction=1
.param phase={direction > 0 ? asin(threshold / amplitude) : pi - asin(threshold / amplitude)}
vrp rp 0 {0.6 + threshold / 2}
vrn rn 0 {0.6 - threshold / 2}
bip inp 0 v = 0.6 + 0.5 * {amplitude} * sin(2 * {pi} * {frequency} * (time - {edge}) + {phase})
bin inn 0 v = 0.6 - 0.5 * {amplitude} * sin(2 * {pi} * {frequency} * (time - {edge}) + {phase})
xc vdd 0 inp inn rp rn clk outp outn strongarm
cp outp 0 5f
cn outn 0 5f
.ends

* outer at 5Vref/8 (taps 312.5 mV apart, as comparators 1 and 6), inner at Vref/8 (3 and 4)
xouterrise vdd clk trial threshold=0.3125 direction=1
xouterfall vdd clk trial threshold=0.3125 direction=-1
xinnerrise vdd clk trial threshold=0.0625 direction=1
xinnerfall vdd clk trial threshold=0.0625 direction=-1

.option method=gear reltol=1e-4

.control
save v(clk) v(half)
+ v(xouterrise.inp) v(xouterrise.inn) v(xouterrise.rp) v(xouterrise.rn)
+ v(xouterrise.xc.heldinp) v(xouterrise.xc.heldinn) v(xouterrise.xc.heldrefp) v(xouterrise.xc.heldrefn) v(xouterrise.xc.clkb)
+ v(xouterfall.inp) v(xouterfall.inn) v(xouterfall.rp) v(xouterfall.rn)
+ v(xouterfall.xc.heldinp) v(xouterfall.xc.heldinn) v(xouterfall.xc.heldrefp) v(xouterfall.xc.heldrefn) v(xouterfall.xc.clkb)
+ v(xinnerrise.inp) v(xinnerrise.inn) v(xinnerrise.rp) v(xinnerrise.rn)
+ v(xinnerrise.xc.heldinp) v(xinnerrise.xc.heldinn) v(xinnerrise.xc.heldrefp) v(xinnerrise.xc.heldrefn) v(xinnerrise.xc.clkb)
+ v(xinnerfall.inp) v(xinnerfall.inn) v(xinnerfall.rp) v(xinnerfall.rn)
+ v(xinnerfall.xc.heldinp) v(xinnerfall.xc.heldinn) v(xinnerfall.xc.heldrefp) v(xinnerfall.xc.heldrefn) v(xinnerfall.xc.clkb)
tran 5p 108n

* the input at the clock edge against the held input once both switch devices are off, read as the
* switch's own inverted clock falls through half the supply; lag is positive behind the input. The
* held input is referred through the held taps, because the clock's feedthrough lifts all four held
* nodes by tens of millivolts, alike at the threshold, and the pairs compare the two differences
let edge = 0
meas tran edge when v(clk)=v(half) rise=2
let later = edge + 1e-10
let worst = 0
let failures = 0
foreach group outer inner
  foreach direction rise fall
    let input = v(x{$group}{$direction}.inp) - v(x{$group}{$direction}.inn)
    let held = v(x{$group}{$direction}.xc.heldinp) - v(x{$group}{$direction}.xc.heldinn)
    + - v(x{$group}{$direction}.xc.heldrefp) + v(x{$group}{$direction}.xc.heldrefn)
    + + v(x{$group}{$direction}.rp) - v(x{$group}{$direction}.rn)
    let opened = 0
    meas tran opened when v(x{$group}{$direction}.xc.clkb)=v(half) fall=2
    if opened > edge
      meas tran input_edge find input at=edge
      meas tran input_later find input at=$&later
      meas tran held_open find held at=opened
      let slope = input_later - input_edge
      let lag = slope / abs(slope) * (input_edge - held_open) * 1000
      let worst = max(worst, abs(lag))
      let delay = (opened - edge) * 1e9
      echo "lag_{$group}_{$direction}_mv = $&lag"
      echo "opened_{$group}_{$direction}_after_clk_ns = $&delay"
    else
      echo "lag_{$group}_{$direction}_mv = failed"
      let failures = failures + 1
    end
  end
end
if failures = 0
  echo "lag_worst_mv = $&worst"
else
  echo "lag_worst_mv = failed"
end
.endc
.end
