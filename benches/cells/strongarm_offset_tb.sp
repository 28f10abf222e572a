strongarm offset: 16 outer and 16 inner comparators with mismatch, each found by bisection
.include build/corner_tt_mismatch.spice
.include build/cells/strongarm.spice
.option seed=1

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 0.1n 0.1n 8n 20n)

* each trial holds one comparator, so every instance draws its own mismatch; in every clock
* period the input moves by one step against the decision, from 32 mV down to 16 uV
vwindow window 0 pulse(0 1 5.5n 0.5n 0.5n 2.5n 20n)
bstep step 0 v = 32m * pow(0.5, floor(time / 20n))
.subckt trial vdd clk step window refp=0.756 refn=0.444
vrp rp 0 {refp}
vrn rn 0 {refn}
bip inp 0 v = 0.6 + ({refp} - {refn} + v(e)) / 2
bin inn 0 v = 0.6 - ({refp} - {refn} + v(e)) / 2
xc vdd 0 inp inn rp rn clk outp outn strongarm
cp outp 0 5f
cn outn 0 5f
ce e 0 1n
bmove 0 e i = -(1n / 3n) * v(step) * v(window) * tanh((v(outp) - v(outn)) / 0.05)
.ends

* outer: the two pairs 312 mV apart, as comparators 1 and 6
xo1 vdd clk step window trial
xo2 vdd clk step window trial
xo3 vdd clk step window trial
xo4 vdd clk step window trial
xo5 vdd clk step window trial
xo6 vdd clk step window trial
xo7 vdd clk step window trial
xo8 vdd clk step window trial
xo9 vdd clk step window trial
xo10 vdd clk step window trial
xo11 vdd clk step window trial
xo12 vdd clk step window trial
xo13 vdd clk step window trial
xo14 vdd clk step window trial
xo15 vdd clk step window trial
xo16 vdd clk step window trial

* inner: taps 62.5 mV apart, as comparators 3 and 4
xi1 vdd clk step window trial refp=0.631 refn=0.569
xi2 vdd clk step window trial refp=0.631 refn=0.569
xi3 vdd clk step window trial refp=0.631 refn=0.569
xi4 vdd clk step window trial refp=0.631 refn=0.569
xi5 vdd clk step window trial refp=0.631 refn=0.569
xi6 vdd clk step window trial refp=0.631 refn=0.569
xi7 vdd clk step window trial refp=0.631 refn=0.569
xi8 vdd clk step window trial refp=0.631 refn=0.569
xi9 vdd clk step window trial refp=0.631 refn=0.569
xi10 vdd clk step window trial refp=0.631 refn=0.569
xi11 vdd clk step window trial refp=0.631 refn=0.569
xi12 vdd clk step window trial refp=0.631 refn=0.569
xi13 vdd clk step window trial refp=0.631 refn=0.569
xi14 vdd clk step window trial refp=0.631 refn=0.569
xi15 vdd clk step window trial refp=0.631 refn=0.569
xi16 vdd clk step window trial refp=0.631 refn=0.569

.option method=gear reltol=1e-4

.control
save v(clk) v(step)
+ v(xo1.e) v(xo2.e) v(xo3.e) v(xo4.e) v(xo5.e) v(xo6.e) v(xo7.e) v(xo8.e)
+ v(xo9.e) v(xo10.e) v(xo11.e) v(xo12.e) v(xo13.e) v(xo14.e) v(xo15.e) v(xo16.e)
+ v(xi1.e) v(xi2.e) v(xi3.e) v(xi4.e) v(xi5.e) v(xi6.e) v(xi7.e) v(xi8.e)
+ v(xi9.e) v(xi10.e) v(xi11.e) v(xi12.e) v(xi13.e) v(xi14.e) v(xi15.e) v(xi16.e)
tran 10p 250n

* offset = input shift at which each comparator trips, from the last bisection step
foreach group o i
  let sum = 0
  let squares = 0
  let worst = 0
  let k = 1
  while k < 17
    meas tran offset find v(x{$group}{$&k}.e) at=245n
    let sum = sum + offset
    let squares = squares + offset * offset
    let worst = max(worst, abs(offset))
    let k = k + 1
  end
  let mean = sum / 16 * 1000
  let sigma = sqrt((squares - sum * sum / 16) / 15) * 1000
  let three = 3 * sigma
  let worst = worst * 1000
  echo "offset_{$group}_mean_mv = $&mean"
  echo "offset_{$group}_sigma_mv = $&sigma"
  echo "offset_{$group}_3sigma_mv = $&three"
  echo "offset_{$group}_worst_mv = $&worst"
end
.endc
.end
