dac driver: decisions near the latch trip point never close both switches of a unit
.include build/corner_tt.spice
.include build/cells/dacdrv.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vbench bench 0 {vdd}

* p1 high 0 to 95 ns, p2d high 97.5 to 193.5 ns, from kit buffers
vclock1 clock1 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n 200n)
vclock2 clock2 0 pulse(0 {vdd} 97.5n 0.2n 0.2n 95.8n 200n)
xbuffer1 p1 clock1 bench 0 sg13g2_buf_2
xbuffer2 p2d clock2 bench 0 sg13g2_buf_2
xinvert2 p2db p2d bench 0 sg13g2_inv_2

* comparator outputs rise at 96 ns to a level; 1 is a clean set, 2 a clean reset, 3 both
* full, 4 to 8 both at a fraction of vdd around the latch trip point
.param rise=96n
vset1 set1 0 pwl(0 0 {rise} 0 {rise+0.1n} {vdd} 194n {vdd} 194.1n 0)
vreset1 reset1 0 0
vset2 set2 0 0
vreset2 reset2 0 pwl(0 0 {rise} 0 {rise+0.1n} {vdd} 194n {vdd} 194.1n 0)
vset3 set3 0 pwl(0 0 {rise} 0 {rise+0.1n} {vdd} 194n {vdd} 194.1n 0)
vreset3 reset3 0 pwl(0 0 {rise} 0 {rise+0.1n} {vdd} 194n {vdd} 194.1n 0)
vset4 set4 0 pwl(0 0 {rise} 0 {rise+0.1n} {0.40*vdd} 194n {0.40*vdd} 194.1n 0)
vset5 set5 0 pwl(0 0 {rise} 0 {rise+0.1n} {0.45*vdd} 194n {0.45*vdd} 194.1n 0)
vset6 set6 0 pwl(0 0 {rise} 0 {rise+0.1n} {0.50*vdd} 194n {0.50*vdd} 194.1n 0)
vset7 set7 0 pwl(0 0 {rise} 0 {rise+0.1n} {0.55*vdd} 194n {0.55*vdd} 194.1n 0)
vset8 set8 0 pwl(0 0 {rise} 0 {rise+0.1n} {0.60*vdd} 194n {0.60*vdd} 194.1n 0)
* the reset input 1 mv above the set input, so neither latch is favoured by construction
vreset4 reset4 0 pwl(0 0 {rise} 0 {rise+0.1n} {0.40*vdd+1m} 194n {0.40*vdd+1m} 194.1n 0)
vreset5 reset5 0 pwl(0 0 {rise} 0 {rise+0.1n} {0.45*vdd+1m} 194n {0.45*vdd+1m} 194.1n 0)
vreset6 reset6 0 pwl(0 0 {rise} 0 {rise+0.1n} {0.50*vdd+1m} 194n {0.50*vdd+1m} 194.1n 0)
vreset7 reset7 0 pwl(0 0 {rise} 0 {rise+0.1n} {0.55*vdd+1m} 194n {0.55*vdd+1m} 194.1n 0)
vreset8 reset8 0 pwl(0 0 {rise} 0 {rise+0.1n} {0.60*vdd+1m} 194n {0.60*vdd+1m} 194.1n 0)

* each unit on its own references through 25 ohm, bottom plates loaded by a 125 ff unit
.subckt unit vdd vss set reset p1 p2d p2db
vrefp refp_source vss 0.85
vrefn refn_source vss 0.35
rrefp refp_source vrefp 25
rrefn refn_source vrefn 25
xdriver vdd vss set reset vss vss p1 p2d p2db vrefp vrefn botp botn d dacdrv
xcapp botp vss cap_cmim w=9.1u l=9.1u m=1
xcapn botn vss cap_cmim w=9.1u l=9.1u m=1
.ends unit
xunit1 vdd 0 set1 reset1 p1 p2d p2db unit
xunit2 vdd 0 set2 reset2 p1 p2d p2db unit
xunit3 vdd 0 set3 reset3 p1 p2d p2db unit
xunit4 vdd 0 set4 reset4 p1 p2d p2db unit
xunit5 vdd 0 set5 reset5 p1 p2d p2db unit
xunit6 vdd 0 set6 reset6 p1 p2d p2db unit
xunit7 vdd 0 set7 reset7 p1 p2d p2db unit
xunit8 vdd 0 set8 reset8 p1 p2d p2db unit

.control
save i(v.xunit1.vrefn) v(xunit1.xdriver.g1) v(xunit1.xdriver.g0) i(v.xunit2.vrefn) v(xunit2.xdriver.g1) v(xunit2.xdriver.g0) i(v.xunit3.vrefn) v(xunit3.xdriver.g1) v(xunit3.xdriver.g0) i(v.xunit4.vrefn) v(xunit4.xdriver.g1) v(xunit4.xdriver.g0) i(v.xunit5.vrefn) v(xunit5.xdriver.g1) v(xunit5.xdriver.g0) i(v.xunit6.vrefn) v(xunit6.xdriver.g1) v(xunit6.xdriver.g0) i(v.xunit7.vrefn) v(xunit7.xdriver.g1) v(xunit7.xdriver.g0) i(v.xunit8.vrefn) v(xunit8.xdriver.g1) v(xunit8.xdriver.g0)
tran 20p 200n
* mean current from vrefp to vrefn once the plates have settled: zero unless both switches
* of one plate are closed
meas tran through1 avg i(v.xunit1.vrefn) from=120n to=190n
meas tran through2 avg i(v.xunit2.vrefn) from=120n to=190n
meas tran through3 avg i(v.xunit3.vrefn) from=120n to=190n
meas tran through4 avg i(v.xunit4.vrefn) from=120n to=190n
meas tran through5 avg i(v.xunit5.vrefn) from=120n to=190n
meas tran through6 avg i(v.xunit6.vrefn) from=120n to=190n
meas tran through7 avg i(v.xunit7.vrefn) from=120n to=190n
meas tran through8 avg i(v.xunit8.vrefn) from=120n to=190n
let higher1 = (v(xunit1.xdriver.g1) + v(xunit1.xdriver.g0) + abs(v(xunit1.xdriver.g1) - v(xunit1.xdriver.g0))) / 2
meas tran gates1 min higher1 from=100n to=190n
let higher2 = (v(xunit2.xdriver.g1) + v(xunit2.xdriver.g0) + abs(v(xunit2.xdriver.g1) - v(xunit2.xdriver.g0))) / 2
meas tran gates2 min higher2 from=100n to=190n
let higher3 = (v(xunit3.xdriver.g1) + v(xunit3.xdriver.g0) + abs(v(xunit3.xdriver.g1) - v(xunit3.xdriver.g0))) / 2
meas tran gates3 min higher3 from=100n to=190n
let higher4 = (v(xunit4.xdriver.g1) + v(xunit4.xdriver.g0) + abs(v(xunit4.xdriver.g1) - v(xunit4.xdriver.g0))) / 2
meas tran gates4 min higher4 from=100n to=190n
let higher5 = (v(xunit5.xdriver.g1) + v(xunit5.xdriver.g0) + abs(v(xunit5.xdriver.g1) - v(xunit5.xdriver.g0))) / 2
meas tran gates5 min higher5 from=100n to=190n
let higher6 = (v(xunit6.xdriver.g1) + v(xunit6.xdriver.g0) + abs(v(xunit6.xdriver.g1) - v(xunit6.xdriver.g0))) / 2
meas tran gates6 min higher6 from=100n to=190n
let higher7 = (v(xunit7.xdriver.g1) + v(xunit7.xdriver.g0) + abs(v(xunit7.xdriver.g1) - v(xunit7.xdriver.g0))) / 2
meas tran gates7 min higher7 from=100n to=190n
let higher8 = (v(xunit8.xdriver.g1) + v(xunit8.xdriver.g0) + abs(v(xunit8.xdriver.g1) - v(xunit8.xdriver.g0))) / 2
meas tran gates8 min higher8 from=100n to=190n
foreach unit 1 2 3 4 5 6 7 8
  let through_ua = abs(through$unit) * 1e6
  echo "through_ua = $&through_ua"
  let higher_gate_v = gates$unit
  echo "higher_gate_v = $&higher_gate_v"
end
.endc
.end
