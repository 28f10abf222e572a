lonmdac sub-adc for the error model: each comparator's threshold by bisection
* reltol of 1e-4, because with the default and the 1 ns step limit a run at tt lost the comparator
* clock and decided low throughout
.options method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-16 gmin=1e-11
.param period=40n high=3n clocks=9 first=32m
.csparam bisect_period={period}
.csparam bisect_high={high}
.csparam bisect_clocks={clocks}

vsupply vdd 0 {vdd}
vbench bench 0 {vdd}

* references through 25 ohm, ladder awake
vrefp refp_source 0 0.85
vrefn refn_source 0 0.35
rrefp refp_source vrefp 25
rrefn refn_source vrefn 25
xladder vdd 0 vrefp vrefn 0 vdd t3 t5 t7 t9 t11 t13 ladder

* comparator clock from a kit buffer, first rising edge at 1 ns; a decision within 1 mV of the
* threshold takes more than 1.4 ns at ss_cold, and the kickback of the six comparators moves the
* taps by up to 17 mV, which must die away before the next decision as it does in the stage, so
* the clock is high for 3 ns of every 40 ns (periods of 30 and 60 ns moved a threshold by 0.5 mV
* at most)
vclock clock 0 pulse(0 {vdd} 1n 0.1n 0.1n {high - 0.1n} {period})
xbuffer cmp clock bench 0 sg13g2_buf_4

* bisection step, 32 mV after the first decision and halved every clock to 0.25 mV before the last,
* so a threshold within 63 mV of its ideal value ends in a bracket of 0.25 mV
bstep step 0 v = first * pow(0.5, floor((time - 1n) / period))

* each decision is held from 2.6 to 2.9 ns after the clock edge, where it is read, because the
* comparator resets as the clock falls; the input then moves from 10 to 20 ns after the edge, while
* the comparator tracks it, and has 20 ns to settle
vstrobe strobe 0 pulse(0 1 3.6n 0.05n 0.05n 0.25n {period})
vwindow window 0 pulse(0 1 11n 1n 1n 8n {period})

* one comparator on its own input, which moves by one step against each decision from the ideal
* threshold at the nominal vref (centre); the input carries the 1 pF of a side's sampling units, as in
* the stage, and the outputs drive kit inverters
.subckt trial vdd vss bench refp refn clock step strobe window params: centre=0
binp inp_source vss v = 0.6 + (centre + v(shift, vss)) / 2
binn inn_source vss v = 0.6 - (centre + v(shift, vss)) / 2
rinp inp_source inp 200
rinn inn_source inn 200
xloadp inp vss cap_cmim w=25.9u l=25.9u m=1
xloadn inn vss cap_cmim w=25.9u l=25.9u m=1
xcomp vdd vss inp inn refp refn clock outp outn strongarm
xreadp readp outp bench vss sg13g2_inv_1
xreadn readn outn bench vss sg13g2_inv_1
chold held vss 1p
bhold vss held i = (1p / 20p) * v(strobe, vss) * (tanh(v(outp, outn) / 0.05) - v(held, vss))
cshift shift vss 1n
bshift vss shift i = -(1n / 9n) * v(step, vss) * v(window, vss) * v(held, vss)
.ends trial

* comparators 1 to 6 on the taps of the stage; ngspice draws mismatch per instance in netlist
* order, so these offsets belong to this deck's six comparators and ladder at the seed, not to
* the stage's own
xtrial1 vdd 0 bench t13 t3 cmp step strobe window trial centre={-5 / 16}
xtrial2 vdd 0 bench t11 t5 cmp step strobe window trial centre={-3 / 16}
xtrial3 vdd 0 bench t9 t7 cmp step strobe window trial centre={-1 / 16}
xtrial4 vdd 0 bench t7 t9 cmp step strobe window trial centre={1 / 16}
xtrial5 vdd 0 bench t5 t11 cmp step strobe window trial centre={3 / 16}
xtrial6 vdd 0 bench t3 t13 cmp step strobe window trial centre={5 / 16}

.control
save v(vrefp) v(vrefn)
+ v(xtrial1.inp) v(xtrial1.inn) v(xtrial1.outp) v(xtrial1.outn)
+ v(xtrial2.inp) v(xtrial2.inn) v(xtrial2.outp) v(xtrial2.outn)
+ v(xtrial3.inp) v(xtrial3.inn) v(xtrial3.outp) v(xtrial3.outn)
+ v(xtrial4.inp) v(xtrial4.inn) v(xtrial4.outp) v(xtrial4.outn)
+ v(xtrial5.inp) v(xtrial5.inn) v(xtrial5.outp) v(xtrial5.outn)
+ v(xtrial6.inp) v(xtrial6.inn) v(xtrial6.outp) v(xtrial6.outn)
let stop = 1e-9 + bisect_clocks * bisect_period
tran 1n $&stop
let pins = v(vrefp) - v(vrefn)
foreach index 1 2 3 4 5 6
  let input{$index} = v(xtrial{$index}.inp) - v(xtrial{$index}.inn)
  let output{$index} = v(xtrial{$index}.outp) - v(xtrial{$index}.outn)
end

* input and pin vref at each rising clock edge, decision 0.1 ns before the falling one
let clock = 0
while clock < bisect_clocks
  let sampled = 1e-9 + clock * bisect_period
  let latched = sampled + bisect_high - 0.1e-9
  meas tran vref find pins at = $&sampled
  foreach index 1 2 3 4 5 6
    meas tran vin find input{$index} at = $&sampled
    meas tran level find output{$index} at = $&latched
    echo decision $index $&clock $&vin $&vref $&level
  end
  let clock = clock + 1
end
.endc
.end
