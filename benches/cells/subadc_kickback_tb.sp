sub-ADC kickback: ladder and six strongarm on one 200 ohm source, thresholds by bisection
.include build/corner_tt.spice
.include build/cells/ladder.spice
.include build/cells/strongarm.spice

vdd vdd 0 {vdd}
vrp vrefp_src 0 0.85
vrn vrefn_src 0 0.35
rrp vrefp_src vrefp 25
rrn vrefn_src vrefn 25
xlad vdd 0 vrefp vrefn 0 vdd t3 t5 t7 t9 t11 t13 ladder

* one decision every 40 ns, 30 ns of tracking before it as in ph1
vclk cmp 0 pulse(0 {vdd} 30n 80p 80p 9.84n 40n)

* 200 ohm a side and the pin wiring; periods 0 to 9 test comparator 6 at +5/8 vref of the pins,
* periods 10 to 19 comparator 4 at +1/8, each from its ideal threshold plus the bisected offset
bselect select 0 v = time < 400n ? 1 : 0
ce e 0 1n
bsp sp 0 v = 0.6 + ((0.125 + 0.5 * v(select)) * (v(vrefp) - v(vrefn)) + v(e)) / 2
bsn sn 0 v = 0.6 - ((0.125 + 0.5 * v(select)) * (v(vrefp) - v(vrefn)) + v(e)) / 2
rsp sp inp 200
rsn sn inn 200
cwp inp 0 60f
cwn inn 0 60f

xc1 vdd 0 inp inn t13 t3 cmp o1p o1n strongarm
xc2 vdd 0 inp inn t11 t5 cmp o2p o2n strongarm
xc3 vdd 0 inp inn t9 t7 cmp o3p o3n strongarm
xc4 vdd 0 inp inn t7 t9 cmp o4p o4n strongarm
xc5 vdd 0 inp inn t5 t11 cmp o5p o5n strongarm
xc6 vdd 0 inp inn t3 t13 cmp o6p o6n strongarm

* bisection from 16 mV, halving every period, read 4 ns after the clock; e restarts at zero
* for comparator 4
vwindow window 0 pulse(0 1 34n 0.5n 0.5n 2.5n 40n)
bstep step 0 v = 16m * pow(0.5, floor(time / 40n) - 10 * (1 - v(select)))
breset 0 e i = time > 398n && time < 399n ? -v(e) * 1e-9 / 0.2e-9 : 0
bmove 0 e i = -(1n / 3n) * v(step) * v(window) * tanh((v(select) * (v(o6p) - v(o6n)) + (1 - v(select)) * (v(o4p) - v(o4n))) / 0.05)

.option method=gear reltol=1e-4
.save v(e) v(inp) v(inn) v(t3) v(t13) v(cmp) v(o4p) v(o4n) v(o6p) v(o6n)

.control
tran 10p 800n
let net = (v(inp) - v(inn)) - (v(t3) - v(t13))
meas tran shift6 find v(e) at=395n
meas tran shift4 find v(e) at=795n

* differential pull of the pins against the taps in the first 0.5 ns after the first edge
meas tran before find net at=29.9n
meas tran lowest min net from=29.9n to=30.5n
meas tran highest max net from=29.9n to=30.5n
let pull = max(before - lowest, highest - before) * 1000
let outer = shift6 * 1000
let inner = shift4 * 1000
echo "threshold6_offset_mv = $&outer"
echo "threshold4_offset_mv = $&inner"
echo "input_pull_mv = $&pull"
.endc
.end
