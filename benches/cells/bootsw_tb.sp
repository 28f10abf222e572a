bootstrapped input switch: on-resistance, tracking, off isolation
.include build/corner_tt.spice
.include build/cells/bootsw.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* asleep until 150 ns, p1d high 200 to 296 ns and every 200 ns after
vpd pd 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
vp1d p1d 0 pulse(0 {vdd} 200n 150p 150p 95.85n 200n)
vp1db p1db 0 pulse({vdd} 0 200n 150p 150p 95.85n 200n)

* on-resistance: b1 held 10 mV below vin, loads on the rest
vin1 vin1 0 0.6
vb1 b1_1 0 0.59
x1 vdd vss vin1 p1d p1db pd bcf1 b1_1 b2_1 b3_1 b4_1 b5_1 b6_1 bootsw
xc1f bcf1 vss cap_cmim w=12.9u l=12.9u m=1
xc12 b2_1 vss cap_cmim w=9.1u l=9.1u m=1
xc13 b3_1 vss cap_cmim w=9.1u l=9.1u m=1
xc14 b4_1 vss cap_cmim w=9.1u l=9.1u m=1
xc15 b5_1 vss cap_cmim w=9.1u l=9.1u m=1
xc16 b6_1 vss cap_cmim w=9.1u l=9.1u m=1

* tracking: input moves 0.5 V while the switch is off, so the bottom plates start 0.5 V away at p1d rise
vsrc2 src2 0 pwl(0 0.35 390n 0.35 391n 0.85 590n 0.85 591n 0.35)
rsrc2 src2 vin2 50
x2 vdd vss vin2 p1d p1db pd bcf2 b1_2 b2_2 b3_2 b4_2 b5_2 b6_2 bootsw
xc2f bcf2 vss cap_cmim w=12.9u l=12.9u m=1
xc21 b1_2 vss cap_cmim w=9.1u l=9.1u m=1
xc22 b2_2 vss cap_cmim w=9.1u l=9.1u m=1
xc23 b3_2 vss cap_cmim w=9.1u l=9.1u m=1
xc24 b4_2 vss cap_cmim w=9.1u l=9.1u m=1
xc25 b5_2 vss cap_cmim w=9.1u l=9.1u m=1
xc26 b6_2 vss cap_cmim w=9.1u l=9.1u m=1

* off isolation: vin at one reference, bottom plates driven to the other after p1d falls
vin3 vin3 0 0.35
vb3 b1_3 0 pwl(0 0.35 297.5n 0.35 297.7n 0.85)
vf3 bcf3 0 pwl(0 0.35 297.5n 0.35 297.7n 0.85)
x3 vdd vss vin3 p1d p1db pd bcf3 b1_3 b1_3 b1_3 b1_3 b1_3 b1_3 bootsw
vin4 vin4 0 0.85
vb4 b1_4 0 pwl(0 0.85 297.5n 0.85 297.7n 0.35)
vf4 bcf4 0 pwl(0 0.85 297.5n 0.85 297.7n 0.35)
x4 vdd vss vin4 p1d p1db pd bcf4 b1_4 b1_4 b1_4 b1_4 b1_4 b1_4 bootsw

.option method=gear reltol=1e-4

.control
save i(vb1) v(x1.gate) v(vin1)
let vsweep = vector(11) * 0.05 + 0.35
let ron = vsweep * 0
let vgs = vsweep * 0
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let v0 = vsweep[$k]
  let vb = v0 - 0.01
  alter vin1 dc = $&v0
  alter vb1 dc = $&vb
  tran 0.1n 280n
  meas tran ib find i(vb1) at=279n
  meas tran vg find v(x1.gate) at=279n
  let ron[$k] = 0.01 / abs(ib)
  let vgs[$k] = vg - v0
  destroy
end
echo "on-resistance of one unit switch, first p1d after wake-up"
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let v0 = vsweep[$k]
  let r0 = ron[$k]
  let g0 = vgs[$k]
  echo "bootsw.ron vin = $&v0 ron_ohm = $&r0 vgs = $&g0"
end
let ron_max = vecmax(ron)
let vgs_min = vecmin(vgs)
echo "bootsw.ron_max_ohm = $&ron_max"
echo "bootsw.vgs_min = $&vgs_min"

save all
tran 0.05n 700n
let err_b1 = (v(src2) - v(b1_2)) * 1e3
let err_cf = (v(src2) - v(bcf2)) * 1e3
let vgs2 = v(x2.gate) - v(vin2)
let leak3 = i(vb3) * 1e9
let leak4 = i(vb4) * 1e9
let supply = -i(vsup) * 1e6 / 4
let kick = abs(v(src2) - v(vin2)) * 1e3
meas tran track_up_mv find err_b1 at=490n
meas tran track_down_mv find err_b1 at=690n
meas tran track_cf_up_mv find err_cf at=490n
meas tran track_cf_down_mv find err_cf at=690n
meas tran vgs_wake find vgs2 at=290n
meas tran vgs_next find vgs2 at=490n
meas tran off_leak_vin_low_na find leak3 at=390n
meas tran off_leak_vin_high_na find leak4 at=390n
meas tran gate_off_max max v(x3.gate) from=300n to=395n
meas tran supply_ua avg supply from=400n to=600n
meas tran vin_kick_off_mv max kick from=495n to=499n

.endc
.end
