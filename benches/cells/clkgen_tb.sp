clock generator: gating, edges, overlap, init, power-down
.include build/corner_tt.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/cells/clkgen.spice

.param tper=200n

vsup vdd 0 {vdd}

* clock pins from kit buffers; ph1 0 to 95 ns, ph2 97.5 to 192.5 ns
vph1s ph1s 0 pulse(0 {vdd} 0 100p 100p 94.9n {tper})
vph2s ph2s 0 pulse(0 {vdd} 97.5n 100p 100p 94.9n {tper})
xbuf1 ph1 ph1s vdd 0 sg13g2_buf_4
xbuf2 ph2 ph2s vdd 0 sg13g2_buf_4

* asleep, released at 150 ns (sampled at 297.5 ns), asleep again at 950 ns in the middle of ph2
vpds pds 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 950n 0 950.2n {vdd})
xbuf3 pd pds vdd 0 sg13g2_buf_2

x1 vdd 0 ph1 ph2 pd pdb p1 p1b p1a p1ab p1d p1db p2 p2b p2d p2db cmp init initb clkgen

* loads
xl1 p1 0 cap_cmim w=5.77u l=5.77u m=1
xl2 p1b 0 cap_cmim w=5.77u l=5.77u m=1
xl3 p1a 0 cap_cmim w=5.77u l=5.77u m=1
xl4 p1ab 0 cap_cmim w=3.65u l=3.65u m=1
xl5 p1d 0 cap_cmim w=8.16u l=8.16u m=1
xl6 p1db 0 cap_cmim w=8.16u l=8.16u m=1
xl7 p2 0 cap_cmim w=5.77u l=5.77u m=1
xl8 p2b 0 cap_cmim w=5.77u l=5.77u m=1
xl9 p2d 0 cap_cmim w=10u l=10u m=1
xl10 p2db 0 cap_cmim w=10u l=10u m=1
xl11 cmp 0 cap_cmim w=8.16u l=8.16u m=1
xl12 init 0 cap_cmim w=5.77u l=5.77u m=1
xl13 initb 0 cap_cmim w=5.77u l=5.77u m=1
xl14 pdb 0 cap_cmim w=4.47u l=4.47u m=1

.option method=gear reltol=1e-4
.save v(vdd) v(ph1) v(ph2) v(pd) v(pdb) v(p1) v(p1b) v(p1a) v(p1ab) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(cmp) v(init) v(initb) i(vsup)

.control
tran 0.01n 1100n
let supply = v(vdd)
let half = 0.5 * supply[0]
set halfv = "$&half"
let t0 = 400n

* edge times within the first period after release, ns from the ph1 rising edge at 400 ns
foreach sig p1 p1b p1a p1ab p1d p1db p2 p2b p2d p2db cmp init initb
  meas tran tr when v($sig)=$halfv rise=1 from=399n to=599.9n
  meas tran tf when v($sig)=$halfv fall=1 from=399n to=599.9n
  let tr_ns = (tr - t0) * 1e9
  let tf_ns = (tf - t0) * 1e9
  echo "clkgen.{$sig}.rise_ns = $&tr_ns"
  echo "clkgen.{$sig}.fall_ns = $&tf_ns"
end

* no runt first p1, init for the first p1 only
meas tran p1_first_rise when v(p1)=$halfv rise=1
meas tran p1_first_fall when v(p1)=$halfv fall=1
let p1_first_width_ns = (p1_first_fall - p1_first_rise) * 1e9
echo "clkgen.p1_first_width_ns = $&p1_first_width_ns"
meas tran init_rise when v(init)=$halfv rise=1
meas tran init_fall when v(init)=$halfv fall=1
let init_width_ns = (init_fall - init_rise) * 1e9
echo "clkgen.init_width_ns = $&init_width_ns"
meas tran init_later_max_v max v(init) from=600n to=940n

* every switch phase low while asleep, before the first p1 and after pd rises at 950 ns
let phases = v(p1)
foreach sig p1a p1d p2 p2d cmp init
  let phases = phases + (v($sig) gt phases) * (v($sig) - phases)
end
meas tran asleep_max_v max phases from=0 to=399n
meas tran pd_stop_max_v max phases from=960n to=1100n
meas tran pd_to_p2_fall when v(p2)=$halfv fall=1 from=940n
let pd_stop_ns = (pd_to_p2_fall - 950n) * 1e9
echo "clkgen.pd_stop_ns = $&pd_stop_ns"

* overlap at half supply over the whole run
let both_p1d_p2 = (v(p1d) gt half) * (v(p2) gt half)
let both_p2d_p1a = (v(p2d) gt half) * (v(p1a) gt half)
let both_p1a_p2 = (v(p1a) gt half) * (v(p2) gt half)
let both_cmp_p1 = (v(cmp) gt half) * (v(p1) gt half)
let tenth = 0.2 * half
let low_p1d_p2 = (v(p1d) gt tenth) * (v(p2) gt tenth)
foreach pair both_p1d_p2 both_p2d_p1a both_p1a_p2 both_cmp_p1 low_p1d_p2
  meas tran acc integ $pair from=0 to=1100n
  let worst = acc * 1e12
  echo "clkgen.overlap.{$pair}_ps = $&worst"
end
* the comparators fire with p1a and decide before p1d opens the bottom plates; p2 closes only
* after p1d has fallen, and cmp holds until ph2 falls
meas tran p1a_fall when v(p1a)=$halfv fall=1 from=450n to=599.9n
meas tran cmp_rise when v(cmp)=$halfv rise=1 from=450n to=599.9n
meas tran cmp_fall when v(cmp)=$halfv fall=1 from=450n to=599.9n
meas tran p1d_fall when v(p1d)=$halfv fall=1 from=450n to=599.9n
meas tran p2d_rise when v(p2d)=$halfv rise=1 from=450n to=599.9n
meas tran ph2_rise when v(ph2)=$halfv rise=1 from=450n to=599.9n
meas tran ph2_fall when v(ph2)=$halfv fall=1 from=450n to=599.9n
let cmp_after_p1a = (cmp_rise - p1a_fall) * 1e9
let p1d_after_cmp = (p1d_fall - cmp_rise) * 1e9
let p2d_after_p1d = (p2d_rise - p1d_fall) * 1e9
let p2d_after_ph2 = (p2d_rise - ph2_rise) * 1e9
let cmp_hold_to_ph2_fall = (cmp_fall - ph2_fall) * 1e9
echo "clkgen.cmp_after_p1a_ns = $&cmp_after_p1a"
echo "clkgen.p1d_after_cmp_ns = $&p1d_after_cmp"
echo "clkgen.p2d_after_p1d_ns = $&p2d_after_p1d"
echo "clkgen.p2d_after_ph2_ns = $&p2d_after_ph2"
echo "clkgen.cmp_fall_after_ph2_fall_ns = $&cmp_hold_to_ph2_fall"
let cmp_from = cmp_rise + 0.3n
let cmp_to = cmp_fall - 0.3n
meas tran cmp_high_min_v min v(cmp) from=$&cmp_from to=$&cmp_to
let supply_current = -i(vsup) * 1e6
meas tran supply_ua avg supply_current from=600n to=800n
.endc
.end
