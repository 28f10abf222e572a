bias cell: current, pd release settling, zero-current start, supply ramp
.include build/corner_tt.spice
.include build/cells/bias.spice

.param trel=1u tramp=1u

* pd release after 1 us asleep
vdda vdda 0 {vdd}
vpda pda 0 pulse({vdd} 0 {trel} 100p 100p 10 20)
vpdba pdba 0 pulse(0 {vdd} {trel} 100p 100p 10 20)
xa vdda 0 pda pdba ia1 ia2 bias
vma1 la1 ia1 0
vma2 la2 ia2 0
xla1 la1 la1 vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1
xla2 la2 la2 vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1
xca1 la1 0 cap_cmim w=5.77u l=5.77u m=1
xca2 la2 0 cap_cmim w=5.77u l=5.77u m=1

* pd low from t = 0 with the bias nodes held at the zero-current state
vddb vddb 0 {vdd}
xb vddb 0 0 vddb ib1 ib2 bias
vmb1 lb1 ib1 0
xlb1 lb1 lb1 vddb vddb sg13_lv_pmos w=4u l=1u ng=1 m=1
xlb2 ib2 ib2 vddb vddb sg13_lv_pmos w=4u l=1u ng=1 m=1
xcb1 lb1 0 cap_cmim w=5.77u l=5.77u m=1
.ic v(xb.nbias)=0 v(xb.pbias)={vdd} v(xb.kick)=0 v(xb.nr)=0 v(xb.start)={vdd}

* supply ramp from 0 in 1 us, pd low
vddc vddc 0 pwl(0 0 {tramp} {vdd})
xc vddc 0 0 vddc ic1 ic2 bias
vmc1 lc1 ic1 0
xlc1 lc1 lc1 vddc vddc sg13_lv_pmos w=4u l=1u ng=1 m=1
xlc2 ic2 ic2 vddc vddc sg13_lv_pmos w=4u l=1u ng=1 m=1
xcc1 lc1 0 cap_cmim w=5.77u l=5.77u m=1

.option method=gear reltol=1e-4
.save i(vma1) i(vma2) i(vdda) i(vmb1) i(vmc1) v(xa.kick)
.save @n.xa.xm11.nsg13_lv_nmos[ids] @n.xa.xm13.nsg13_lv_nmos[ids]

.control
let trel = 1u
let tramp = 1u
tran 0.2n 3u uic

* settling: last sample outside 1% of the value at 3 us
define lastout(sig, final, tstart) vecmax((abs(sig - final) > 0.01 * abs(final)) * (time > tstart) * time)

let ia1 = i(vma1) * 1e6
let ia2 = i(vma2) * 1e6
let supply_a = -i(vdda) * 1e6
let pins_a = ia1 + ia2
let ia_end = ia1[length(ia1) - 1]
let ta_ns = (lastout(ia1, ia_end, 0.5u) - trel) * 1e9
meas tran ib1_ua find ia1 at=3u
meas tran ib2_ua find ia2 at=3u
echo "bias.release.settle_ns = $&ta_ns"
meas tran pd_supply_ua find supply_a at=0.9u
meas tran pd_pins_ua find pins_a at=0.9u
meas tran run_supply_ua find supply_a at=3u
meas tran kick_v find v(xa.kick) at=3u
let startup = (@n.xa.xm11.nsg13_lv_nmos[ids] + @n.xa.xm13.nsg13_lv_nmos[ids]) * 1e9
meas tran startup_running_na find startup at=3u

let ib1 = i(vmb1) * 1e6
let ib_end = ib1[length(ib1) - 1]
let tb_ns = lastout(ib1, ib_end, 0) * 1e9
meas tran zero_start_ib1_ua find ib1 at=3u
echo "bias.zero_start.settle_ns = $&tb_ns"

let ic1 = i(vmc1) * 1e6
let ic_end = ic1[length(ic1) - 1]
let tc_ns = (lastout(ic1, ic_end, 0) - tramp) * 1e9
meas tran ramp_ib1_ua find ic1 at=1.5u
echo "bias.ramp.settle_after_vdd_ns = $&tc_ns"
.endc
.end
