strongarm aperture: input instant that an outer comparator decides on, against its clock edge
.include build/corner_tt.spice
.include build/cells/strongarm.spice

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 80p 80p 9.84n 20n)

* each trial bisects the offset e at which one comparator trips on an input that crosses its
* threshold as the clock crosses half the supply, at 7.9 mV/ns (a full-scale 2.5 MHz input) or
* standing still; the ramp restarts as the clock falls, 10 ns before the next decision
vwindow window 0 pulse(0 1 15.5n 0.5n 0.5n 2.5n 20n)
bstep step 0 v = 16m * pow(0.5, floor(time / 20n))
bphase phase 0 v = time - 20n * floor(time / 20n) - 10.04n
.subckt trial vdd clk step window phase slope=0
vrp rp 0 0.756
vrn rn 0 0.444
bip inp 0 v = 0.6 + (0.312 + v(e) + {slope} * v(phase)) / 2
bin inn 0 v = 0.6 - (0.312 + v(e) + {slope} * v(phase)) / 2
xc vdd 0 inp inn rp rn clk outp outn strongarm
cp outp 0 5f
cn outn 0 5f
ce e 0 1n
bmove 0 e i = -(1n / 3n) * v(step) * v(window) * tanh((v(outp) - v(outn)) / 0.05)
.ends

xrise vdd clk step window phase trial slope=7.9e6
xstill vdd clk step window phase trial slope=0
xfall vdd clk step window phase trial slope=-7.9e6

.option method=gear reltol=1e-4

.control
save v(clk) v(xrise.e) v(xstill.e) v(xfall.e)
tran 5p 250n

* a comparator that decides on the input at delta after the clock edge trips at e = -slope * delta
meas tran rise find v(xrise.e) at=245n
meas tran still find v(xstill.e) at=245n
meas tran fall find v(xfall.e) at=245n
let delta = (fall - rise) / (2 * 7.9e6) * 1e9
let offset = still * 1000
echo "offset_still_mv = $&offset"
echo "sampling_instant_after_clk_ns = $&delta"
.endc
.end
