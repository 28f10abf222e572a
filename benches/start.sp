lonmdac bias start-up from the zero-current state and from a supply ramp
.include sg13g2_stdcell.spice
* 1 tohm from every node lets the operating point converge with the nodes that float in
* power-down; a 2 ns step limit and gmin of 1e-11 keep the time step from collapsing on the
* reference pin
.options method=gear rshunt=1e12 gmin=1e-11

* release: supply settled, pd falls at 100 ns
vsupply1 vdd1 0 {vdd}
vpd1 pd1 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xinvert1 pdb1 pd1 vdd1 0 sg13g2_inv_1
xbias1 vdd1 0 pd1 pdb1 out1a out1b bias
vsense1a out1a load1a 0
vsense1b out1b load1b 0
xload1a load1a load1a vdd1 vdd1 sg13_lv_pmos w=4u l=1u ng=1 m=1
xload1b load1b load1b vdd1 vdd1 sg13_lv_pmos w=4u l=1u ng=1 m=1

* ramp: pd low, supply from 0 to its final value in 1 us
vsupply2 vdd2 0 pwl(0 0 1u {vdd})
vpd2 pd2 0 0
xinvert2 pdb2 pd2 vdd2 0 sg13g2_inv_1
xbias2 vdd2 0 pd2 pdb2 out2a out2b bias
vsense2a out2a load2a 0
vsense2b out2b load2b 0
xload2a load2a load2a vdd2 vdd2 sg13_lv_pmos w=4u l=1u ng=1 m=1
xload2b load2b load2b vdd2 vdd2 sg13_lv_pmos w=4u l=1u ng=1 m=1

.control
save vsense1a#branch vsense2a#branch vsense1b#branch vsense2b#branch
tran 2n 5u

* 500 ns after the release, and after vdd reaches its final value
meas tran release_a find i(vsense1a) at=600n
meas tran release_b find i(vsense1b) at=600n
meas tran ramp_a find i(vsense2a) at=1.5u
meas tran ramp_b find i(vsense2b) at=1.5u
meas tran final1_a find i(vsense1a) at=5u
meas tran final1_b find i(vsense1b) at=5u
meas tran final2_a find i(vsense2a) at=5u
meas tran final2_b find i(vsense2b) at=5u
let current_ua = abs(final1_a) * 1e6
echo "current_ua = $&current_ua"
let current_ratio = release_a / final1_a
echo "current_ratio = $&current_ratio"
let current_ratio = release_b / final1_b
echo "current_ratio = $&current_ratio"
let current_ratio = ramp_a / final2_a
echo "current_ratio = $&current_ratio"
let current_ratio = ramp_b / final2_b
echo "current_ratio = $&current_ratio"
.endc
.end
