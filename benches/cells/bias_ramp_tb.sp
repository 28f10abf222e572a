bias cell: start-up on a 100 us supply ramp
.include build/corner.spice
.include build/cells/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* pd low throughout, supply from 0 to its final value in 100 us
vsupply supply 0 pwl(0 0 100u {vdd})
vpd pd 0 0
xinvert pdb pd supply 0 sg13g2_inv_1
xbias supply 0 pd pdb out1 out2 bias
vsense1 out1 load1 0
vsense2 out2 load2 0
xload1 load1 load1 supply supply sg13_lv_pmos w=4u l=1u ng=1 m=1
xload2 load2 load2 supply supply sg13_lv_pmos w=4u l=1u ng=1 m=1

.control
save vsense1#branch vsense2#branch v(supply)
tran 20n 120u

* read at half supply (50 us), 500 ns after the ramp ends, and at the end
meas tran half find i(vsense1) at=50u
meas tran after find i(vsense1) at=100.5u
meas tran final find i(vsense1) at=120u
let half_ua = abs(half) * 1e6
let current_ua = abs(after) * 1e6
let current_ratio = after / final
echo "half_supply_ua = $&half_ua"
echo "current_ua = $&current_ua"
echo "current_ratio = $&current_ratio"
.endc
.end
