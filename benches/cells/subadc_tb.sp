sub-ADC block bench: ladder, six strongarm, six dacdrv
.include build/corner_tt.spice
.include build/cells/ladder.spice
.include build/cells/strongarm.spice
.include build/cells/dacdrv.spice

.param vref=0.5 dv=2m
.param c1=-0.625
.param c2=-0.375
.param c3=-0.125
.param c4=0.125
.param c5=0.375
.param c6=0.625

* supplies and references; the dac units get their own 25 ohm so the ladder current reads alone
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrefp_src 0 0.85
vrn vrefn_src 0 0.35
rrp vrefp_src vrefp 25
rrn vrefn_src vrefn 25
rdp vrefp_src dacp 25
rdn vrefn_src dacn 25

* clocks, 200 ns period, edges as clkgen makes them at tt: cmp 0.1 ns after p1 falls, p2d 1 ns
* after ph2 rises, once the bottom plates are open
vp1 p1 0 pulse(0 {vdd} 0 0.15n 0.15n 94.85n 200n)
vcmp cmp 0 pulse(0 {vdd} 95.1n 0.15n 0.15n 97.25n 200n)
vp2d p2d 0 pulse(0 {vdd} 98.5n 0.15n 0.15n 94.85n 200n)
vp2db p2db 0 pulse({vdd} 0 98.5n 0.15n 0.15n 94.85n 200n)

* conversion 2k-2 sits 2 mV below threshold k, 2k-1 2 mV above; the last one is forced high
vin vin 0 pwl(0 {c1*vref-dv} 199n {c1*vref-dv}
+ 200n {c1*vref+dv} 399n {c1*vref+dv} 400n {c2*vref-dv} 599n {c2*vref-dv}
+ 600n {c2*vref+dv} 799n {c2*vref+dv} 800n {c3*vref-dv} 999n {c3*vref-dv}
+ 1000n {c3*vref+dv} 1199n {c3*vref+dv} 1200n {c4*vref-dv} 1399n {c4*vref-dv}
+ 1400n {c4*vref+dv} 1599n {c4*vref+dv} 1600n {c5*vref-dv} 1799n {c5*vref-dv}
+ 1800n {c5*vref+dv} 1999n {c5*vref+dv} 2000n {c6*vref-dv} 2199n {c6*vref-dv}
+ 2200n {c6*vref+dv} 2399n {c6*vref+dv} 2400n {c1*vref-dv} 2599n {c1*vref-dv})
vtest test 0 pwl(0 0 2399n 0 2400n {vdd})
vforce force 0 {vdd}
bsp insp 0 v=0.6+v(vin)/2
bsn insn 0 v=0.6-v(vin)/2
* 200 ohm a side, the largest source impedance the datasheet names
rip insp inp 200
rin insn inn 200

* ladder in use and a second one held in power-down
xlad vdd vss vrefp vrefn vss vdd t3 t5 t7 t9 t11 t13 ladder
vpp pdp_src 0 0.85
vpn pdn_src 0 0.35
rpp pdp_src pdp 25
rpn pdn_src pdn 25
xladpd vdd vss pdp pdn vdd vss s3 s5 s7 s9 s11 s13 ladder

* comparators on (refp, refn)
xc1 vdd vss inp inn t13 t3 cmp sp1 sn1 strongarm
xc2 vdd vss inp inn t11 t5 cmp sp2 sn2 strongarm
xc3 vdd vss inp inn t9 t7 cmp sp3 sn3 strongarm
xc4 vdd vss inp inn t7 t9 cmp sp4 sn4 strongarm
xc5 vdd vss inp inn t5 t11 cmp sp5 sn5 strongarm
xc6 vdd vss inp inn t3 t13 cmp sp6 sn6 strongarm

* dac drivers with 125 fF units; 25 kohm to 0.6 V stands in for the input switch in ph1
* and draws about 10 uA through each closed switch in ph2
vcm cm 0 0.6
.subckt unitload bot cm
xc bot 0 cap_cmim w=9.13e-6 l=9.13e-6 m=1
rb bot cm 25k
.ends
xd1 vdd vss sp1 sn1 test force p1 p2d p2db dacp dacn bp1 bn1 d1 dacdrv
xd2 vdd vss sp2 sn2 test force p1 p2d p2db dacp dacn bp2 bn2 d2 dacdrv
xd3 vdd vss sp3 sn3 test force p1 p2d p2db dacp dacn bp3 bn3 d3 dacdrv
xd4 vdd vss sp4 sn4 test force p1 p2d p2db dacp dacn bp4 bn4 d4 dacdrv
xd5 vdd vss sp5 sn5 test force p1 p2d p2db dacp dacn bp5 bn5 d5 dacdrv
xd6 vdd vss sp6 sn6 test force p1 p2d p2db dacp dacn bp6 bn6 d6 dacdrv
xl1p bp1 cm unitload
xl1n bn1 cm unitload
xl2p bp2 cm unitload
xl2n bn2 cm unitload
xl3p bp3 cm unitload
xl3n bn3 cm unitload
xl4p bp4 cm unitload
xl4n bn4 cm unitload
xl5p bp5 cm unitload
xl5n bn5 cm unitload
xl6p bp6 cm unitload
xl6n bn6 cm unitload

.option method=gear reltol=1e-4
.save v(vdd) v(vrefp) v(vrefn) v(dacp) v(dacn) v(t3) v(t5) v(t7) v(t9) v(t11) v(t13) v(cmp) v(inp) v(inn)
+ v(sp1) v(sn1) v(d1) v(sp2) v(sn2) v(d2) v(sp3) v(sn3) v(d3) v(sp4) v(sn4) v(d4) v(sp5) v(sn5) v(d5) v(sp6) v(sn6) v(d6)
+ v(bp1) v(bn1) v(bp2) v(bn2) v(bp3) v(bn3) v(bp4) v(bn4) v(bp5) v(bn5) v(bp6) v(bn6)
+ v(xd1.g1) v(xd1.g0) v(xd2.g1) v(xd2.g0) v(xd3.g1) v(xd3.g0) v(xd4.g1) v(xd4.g0) v(xd5.g1) v(xd5.g0) v(xd6.g1) v(xd6.g0)
+ i(vpp) i(vpn)

.control
* pin vref under the ladder current sets the test points
tran 0.1n 20n
meas tran vrefp_pin find v(vrefp) at=19n
meas tran vrefn_pin find v(vrefn) at=19n
let vr = vrefp_pin - vrefn_pin
alterparam vref = $&vr
reset
tran 0.1n 2600n

meas tran vdd_v find v(vdd) at=1n
let vh = vdd_v/2
let c = vector(6)
let c[0] = -0.625
let c[1] = -0.375
let c[2] = -0.125
let c[3] = 0.125
let c[4] = 0.375
let c[5] = 0.625

* taps and ladder thresholds against the pin vref
meas tran vp_pin find v(vrefp) at=90n
meas tran vn_pin find v(vrefn) at=90n
let vrp = vp_pin - vn_pin
echo "vref_pin_v = $&vrp"
meas tran tap_t3_v find v(t3) at=90n
meas tran tap_t5_v find v(t5) at=90n
meas tran tap_t7_v find v(t7) at=90n
meas tran tap_t9_v find v(t9) at=90n
meas tran tap_t11_v find v(t11) at=90n
meas tran tap_t13_v find v(t13) at=90n
let th = vector(6)
let th[0] = tap_t13_v - tap_t3_v
let th[1] = tap_t11_v - tap_t5_v
let th[2] = tap_t9_v - tap_t7_v
let th[3] = tap_t7_v - tap_t9_v
let th[4] = tap_t5_v - tap_t11_v
let th[5] = tap_t3_v - tap_t13_v
let k = 0
while k < 6
  let kk = k + 1
  let err = (th[k] - c[k]*vrp)*1000
  echo "ladder_threshold_error_mv_k$&kk = $&err"
  let k = k + 1
end

meas tran vp_avg avg v(vrefp) from=20n to=2600n
let iua = (0.85 - vp_avg)/25*1e6
echo "ladder_current_ua = $&iua"
meas tran ipd_p avg i(vpp) from=1000n to=2600n
meas tran ipd_n avg i(vpn) from=1000n to=2600n
let ipdp = -ipd_p*1e9
let ipdn = ipd_n*1e9
echo "ladder_pd_current_vrefp_na = $&ipdp"
echo "ladder_pd_current_vrefn_na = $&ipdn"

* every conversion: outputs, d and dac state of all six; delay and latency of the one at 2 mV
let t3t13 = v(t3) - v(t13)
let fails = 0
let dmax = 0
let lmax = 0
let kcm = 0
let kdiff = 0
let ronp = 0
let ronn = 0
let n = 0
while n < 13
  let t0 = n*200e-9
  let kt = floor(n/2)
  let above = n - 2*kt
  if n eq 12
    let kt = 0
  end
  let vinn = c[$&kt]*vrp + (2*above - 1)*0.002
  let tdec = t0 + 99e-9
  let tph2 = t0 + 190e-9
  let tcmp = t0 + 95.175e-9
  let tk0 = tcmp - 0.2e-9
  let tk1 = tcmp + 3e-9
  meas tran dacp_v find v(dacp) at=$&tph2
  meas tran dacn_v find v(dacn) at=$&tph2
  let j = 1
  while j < 7
    let jm = j - 1
    let wantc = vinn gt c[$&jm]*vrp
    let want = wantc
    if n eq 12
      let want = 1
    end
    meas tran op find v(sp$&j) at=$&tdec
    meas tran on find v(sn$&j) at=$&tdec
    meas tran dd find v(d$&j) at=$&tph2
    meas tran bp find v(bp$&j) at=$&tph2
    meas tran bn find v(bn$&j) at=$&tph2
    let gotp = op gt vh
    let gotn = on gt vh
    let gotd = dd gt vh
    let dacok = abs((bp - bn) - (2*want - 1)*vrp) lt 0.03
    let ok = (gotp eq wantc) * (gotn ne wantc) * (gotd eq want) * dacok
    if ok lt 0.5
      let fails = fails + 1
      echo "decision_fail conversion $&n comparator $&j outp $&op outn $&on d $&dd botp $&bp botn $&bn"
    end
    if want gt 0.5
      let rp = (dacp_v - bp)/((bp - 0.6)/25e3)
      let rn = (bn - dacn_v)/((0.6 - bn)/25e3)
    else
      let rp = (dacp_v - bn)/((bn - 0.6)/25e3)
      let rn = (bp - dacn_v)/((0.6 - bp)/25e3)
    end
    let ronp = max(ronp, rp)
    let ronn = max(ronn, rn)
    let j = j + 1
  end
  if n < 12
    let j = kt + 1
    if above gt 0.5
      meas tran tdone when v(sp$&j)=$&vh rise=1 td=$&tcmp
      meas tran tsw when v(xd{$&j}.g1)=$&vh fall=1 td=$&tcmp
    else
      meas tran tdone when v(sn$&j)=$&vh rise=1 td=$&tcmp
      meas tran tsw when v(xd{$&j}.g0)=$&vh fall=1 td=$&tcmp
    end
    let dly = (tdone - tcmp)*1e9
    let lat = (tsw - tcmp)*1e9
    echo "decision_delay_ns_conv{$&n} = $&dly"
    if dly gt 10
      let fails = fails + 1
      echo "decision_late_or_wrong conversion $&n comparator $&j"
    else
      let dmax = max(dmax, dly)
      let lmax = max(lmax, lat)
    end
  end
  foreach t t3 t5 t7 t9 t11 t13
    meas tran base find v($t) at=$&tk0
    meas tran lo min v($t) from=$&tk0 to=$&tk1
    meas tran hi max v($t) from=$&tk0 to=$&tk1
    let kcm = max(kcm, max(base - lo, hi - base)*1000)
  end
  meas tran db find t3t13 at=$&tk0
  meas tran dlo min t3t13 from=$&tk0 to=$&tk1
  meas tran dhi max t3t13 from=$&tk0 to=$&tk1
  let kdiff = max(kdiff, max(db - dlo, dhi - db)*1000)
  let n = n + 1
end
echo "decision_delay_2mv_max_ns = $&dmax"
echo "cmp_to_switch_latency_max_ns = $&lmax"
echo "tap_kickback_max_mv = $&kcm"
echo "tap_kickback_t3_t13_differential_mv = $&kdiff"
echo "dac_switch_ron_pmos_vrefp_max_ohm = $&ronp"
echo "dac_switch_ron_nmos_vrefn_max_ohm = $&ronn"
echo "decision_failures = $&fails"
.endc
.end
