lonmdac bias start-up from the zero-current state and from a supply ramp
.include sg13g2_stdcell.spice
* 1 tohm and 0.1 ff from every node: the first lets the operating point converge with the nodes
* that float in power-down, the second keeps newton's method converging while the comparators
* fire or reset (doc/failures.rst); gmin of 1e-11 and the 2 ns step limit stay from earlier cures
.options method=gear rshunt=1e12 cshunt=1e-16 gmin=1e-11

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

* reference: awake throughout, its operating point steered into the conducting state, so it
* does not depend on the start-up path that the other two must prove
vsupply3 vdd3 0 {vdd}
vpd3 pd3 0 0
xinvert3 pdb3 pd3 vdd3 0 sg13g2_inv_1
xbias3 vdd3 0 pd3 pdb3 out3a out3b bias
vsense3a out3a load3a 0
vsense3b out3b load3b 0
xload3a load3a load3a vdd3 vdd3 sg13_lv_pmos w=4u l=1u ng=1 m=1
xload3b load3b load3b vdd3 vdd3 sg13_lv_pmos w=4u l=1u ng=1 m=1
.nodeset v(xbias3.nbias)=0.47 v(xbias3.pbias)={vdd - 0.51}

.control
save vsense1a#branch vsense1b#branch vsense2a#branch vsense2b#branch vsense3a#branch vsense3b#branch
tran 2n 3u

* 500 ns after the release, and after vdd reaches its final value; then at the end
foreach late 600e-9 3e-6
  meas tran release_a find i(vsense1a) at=$late
  meas tran release_b find i(vsense1b) at=$late
  meas tran reference_a find i(vsense3a) at=$late
  meas tran reference_b find i(vsense3b) at=$late
  let current_ua = abs(release_a) * 1e6
  echo "current_ua = $&current_ua"
  let current_ua = abs(release_b) * 1e6
  echo "current_ua = $&current_ua"
  let current_ratio = release_a / reference_a
  echo "current_ratio = $&current_ratio"
  let current_ratio = release_b / reference_b
  echo "current_ratio = $&current_ratio"
end
foreach late 1.5e-6 3e-6
  meas tran ramp_a find i(vsense2a) at=$late
  meas tran ramp_b find i(vsense2b) at=$late
  meas tran reference_a find i(vsense3a) at=$late
  meas tran reference_b find i(vsense3b) at=$late
  let current_ua = abs(ramp_a) * 1e6
  echo "current_ua = $&current_ua"
  let current_ua = abs(ramp_b) * 1e6
  echo "current_ua = $&current_ua"
  let current_ratio = ramp_a / reference_a
  echo "current_ratio = $&current_ratio"
  let current_ratio = ramp_b / reference_b
  echo "current_ratio = $&current_ratio"
end
let reference_ua = abs(reference_a) * 1e6
echo "reference_ua = $&reference_ua"
.endc
.end
