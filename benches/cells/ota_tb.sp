ota and cmfb in the amplify configuration
.include build/corner_tt.spice
.include build/cells/ota.spice
.include build/cells/cmfb.spice

.param vrefn=0.35 vcmv=0.6 vdac=0.08333
.option method=gear reltol=1e-4

* supplies and references
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
vrn vrn0 0 {vrefn}
rrn vrn0 vrn 25
vcm vcm0 0 {vcmv}
rcm vcm0 vcm 25
vq vq 0 {vcmv}
vpd0 pd0 0 0
vpdb0 pdb0 0 {vdd}
vpd1 pd1 0 {vdd}
vpdb1 pdb1 0 0

* clocks, nominal timing
vph1 ph1 0 pulse({vdd} 0 95n 150p 150p 104.7n 200n)
vph1b ph1b 0 pulse(0 {vdd} 95n 150p 150p 104.7n 200n)
vph2 ph2 0 pulse(0 {vdd} 97.5n 150p 150p 94.85n 200n)
vph2b ph2b 0 pulse({vdd} 0 97.5n 150p 150p 94.85n 200n)
vinit init 0 pwl(0 {vdd} 95n {vdd} 95.15n 0)
vinitb initb 0 pwl(0 0 95n 0 95.15n {vdd})
vdp dp 0 pulse({vcmv} {vcmv+vdac} 100.5n 150p 150p 94.85n 200n)
vdn dn 0 pulse({vcmv} {vcmv-vdac} 100.5n 150p 150p 94.85n 200n)

* clocks with the third amplify phase held open for the settled value
vlph1 lph1 0 pwl(0 {vdd} 95n {vdd} 95.15n 0 199.85n 0 200n {vdd} 295n {vdd} 295.15n 0 399.85n 0 400n {vdd} 495n {vdd} 495.15n 0)
vlph1b lph1b 0 pwl(0 0 95n 0 95.15n {vdd} 199.85n {vdd} 200n 0 295n 0 295.15n {vdd} 399.85n {vdd} 400n 0 495n 0 495.15n {vdd})
vlph2 lph2 0 pwl(0 0 97.5n 0 97.65n {vdd} 192.5n {vdd} 192.65n 0 297.5n 0 297.65n {vdd} 392.5n {vdd} 392.65n 0 497.5n 0 497.65n {vdd})
vlph2b lph2b 0 pwl(0 {vdd} 97.5n {vdd} 97.65n 0 192.5n 0 192.65n {vdd} 297.5n {vdd} 297.65n 0 392.5n 0 392.65n {vdd} 497.5n {vdd} 497.65n 0)
vldp ldp 0 pwl(0 {vcmv} 100.5n {vcmv} 100.65n {vcmv+vdac} 195.5n {vcmv+vdac} 195.65n {vcmv} 300.5n {vcmv} 300.65n {vcmv+vdac} 395.5n {vcmv+vdac} 395.65n {vcmv} 500.5n {vcmv} 500.65n {vcmv+vdac})
vldn ldn 0 pwl(0 {vcmv} 100.5n {vcmv} 100.65n {vcmv-vdac} 195.5n {vcmv-vdac} 195.65n {vcmv} 300.5n {vcmv} 300.65n {vcmv-vdac} 395.5n {vcmv-vdac} 395.65n {vcmv} 500.5n {vcmv} 500.65n {vcmv-vdac})

* amplify stage, nominal timing
iba iba 0 10u
ibc ibc 0 10u
xa vdda vss sp sn outp outn cmc iba pd0 pdb0 acmd acmd 0 vdda ota
xca vddc vss outp outn vcm cmc ph1 ph1b ph2 ph2b init initb ibc pd0 pdb0 cmfb
cfa1 fa1 sn 250f
cfa2 fa2 sp 250f
cda1 sp dp 750f
cda2 sn dn 750f
cqa1 sp 0 150f
cqa2 sn 0 150f
cla1 outp 0 1.2p
cla2 outn 0 1.2p
* flip-around: cf samples a zero input in ph1 and closes the loop in ph2
xfa1 fa1 ph2 outp vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xfa2 outp ph2b fa1 vdda sg13_lv_pmos w=4u l=0.3u ng=1 m=1
xfa3 fa2 ph2 outn vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xfa4 outn ph2b fa2 vdda sg13_lv_pmos w=4u l=0.3u ng=1 m=1
xfa5 fa1 ph1 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xfa6 vcm ph1b fa1 vdda sg13_lv_pmos w=4u l=0.3u ng=1 m=1
xfa7 fa2 ph1 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xfa8 vcm ph1b fa2 vdda sg13_lv_pmos w=4u l=0.3u ng=1 m=1
* top-plate reset and differential output reset
xra1 sp ph1 vrn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xra2 sn ph1 vrn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xra3 outp ph1 outn vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xra4 outn ph1b outp vddl sg13_lv_pmos w=2u l=0.3u ng=1 m=1

* same stage, third amplify phase held open
ibb ibb 0 10u
ibbc ibbc 0 10u
xb vddb vss lsp lsn loutp loutn lcmc ibb pd0 pdb0 bcmd bcmd 0 vddb ota
xcb vddb vss loutp loutn vcm lcmc lph1 lph1b lph2 lph2b init initb ibbc pd0 pdb0 cmfb
cfb1 fb1 lsn 250f
cfb2 fb2 lsp 250f
xfb1 fb1 lph2 loutp vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xfb2 loutp lph2b fb1 vddb sg13_lv_pmos w=4u l=0.3u ng=1 m=1
xfb3 fb2 lph2 loutn vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xfb4 loutn lph2b fb2 vddb sg13_lv_pmos w=4u l=0.3u ng=1 m=1
xfb5 fb1 lph1 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xfb6 vcm lph1b fb1 vddb sg13_lv_pmos w=4u l=0.3u ng=1 m=1
xfb7 fb2 lph1 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xfb8 vcm lph1b fb2 vddb sg13_lv_pmos w=4u l=0.3u ng=1 m=1
cdb1 lsp ldp 750f
cdb2 lsn ldn 750f
cqb1 lsp 0 150f
cqb2 lsn 0 150f
clb1 loutp 0 1.2p
clb2 loutn 0 1.2p
xrb1 lsp lph1 vrn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrb2 lsn lph1 vrn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrb3 loutp lph1 loutn vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xrb4 loutn lph1b loutp vddl sg13_lv_pmos w=2u l=0.3u ng=1 m=1

* loop gain copy, cmfb frozen in ph2
* Summing nodes and the control node are held through 100 Mohm (gate leakage moves them through more); vbat carries the refresh charge (vcm - vrep).
ibl ibl 0 10u
iblc iblc 0 10u
xl vddl vss xp xn coutp coutn ccmc ibl pd0 pdb0 lcmd lcmd 0 vddl ota
xcl vddl vss coutp coutn vcm ccmc pd0 pdb0 pdb0 pd0 pd0 pdb0 iblc pd0 pdb0 cmfb
vtp xp yp dc 0 ac 0.5
vtn xn yn dc 0 ac 0.5 180
itp 0 xp dc 0 ac 0
itn 0 xn dc 0 ac 0
cfl1 coutp yn 250f
cfl2 coutn yp 250f
cdl1 yp vq 750f
cdl2 yn vq 750f
cql1 yp 0 150f
cql2 yn 0 150f
cll1 coutp 0 1.2p
cll2 coutn 0 1.2p
rhl1 yp vrn 100meg
rhl2 yn vrn 100meg
rbl1 coutp bm 100meg
rbl2 coutn bm 100meg
vbat bm bc 0.15
rbl3 bc ccmc 100meg

* power-down copy, bias currents stopped
* The copy holds ph1 high and leaks the control node through 1 Gohm, because its capacitor-only nodes give no operating point at -40 C.
xd vddd vss vrn vrn doutp doutn dcmc idb pd1 pdb1 dcmd dcmd 0 vddd ota
xcd vddd vss doutp doutn vcm dcmc vddd vss vss vddd vss vddd idbc pd1 pdb1 cmfb
rdc dcmc vss 1g
cld1 doutp 0 1.2p
cld2 doutn 0 1.2p

.control
* operating point of the loop copy with the refresh charge in place
op
let vrep = v(xcl.vrep)
let vbatv = 0.6 - vrep
alter vbat dc = vbatv
op
let cml = (v(coutp) + v(coutn))/2
echo "loop_copy_output_cm_v = $&cml"
echo "loop_copy_cmc_v = $&v(ccmc)"

* voltage injection, then current injection
ac dec 20 10 2g
set vplot = $curplot
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 20 10 2g
let tv = -({$vplot}.yp - {$vplot}.yn)/({$vplot}.xp - {$vplot}.xn)
let ir = i(vtp) - i(vtn)
let ti = ir/(1 - ir)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let adb = db(({$vplot}.coutp - {$vplot}.coutn)/({$vplot}.xp - {$vplot}.xn))
let bdb = db(({$vplot}.yp - {$vplot}.yn)/({$vplot}.coutp - {$vplot}.coutn))
meas ac dc_gain_db find adb at=10
meas ac beta_db find bdb at=1e5
meas ac ugf when adb=0
meas ac loop_fc when tdb=0
meas ac loop_ph find tph when tdb=0
let ugf_mhz = ugf/1e6
let loop_fc_mhz = loop_fc/1e6
let pm = 180 + loop_ph
echo "dc_gain_db = $&dc_gain_db"
let beta = 10^(beta_db/20)
echo "beta = $&beta"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_crossover_mhz = $&loop_fc_mhz"
echo "pm_deg = $&pm"

save v(outp) v(outn) v(loutp) v(loutn) i(vdda) i(vddc) i(vddd)
tran 0.1n 1000n

let vd = v(outp) - v(outn)
let vdl = v(loutp) - v(loutn)
let cm = (v(outp) + v(outn))/2
meas tran cm_ph1 find cm at=490n
meas tran cm_ph2 find cm at=590n
meas tran vd_end find vd at=592.5n
meas tran vd_settled find vdl at=990n
meas tran ia avg i(vdda) from=400n to=600n
meas tran ic avg i(vddc) from=400n to=600n
meas tran ipd avg i(vddd) from=800n to=1000n
let err_mv = 1000*(vd_end - vd_settled)
let ota_ua = -1e6*ia
let cmfb_ua = -1e6*ic
let pd_ua = -1e6*ipd
echo "output_cm_ph1_v = $&cm_ph1"
echo "output_cm_ph2_v = $&cm_ph2"
echo "step_settled_v = $&vd_settled"
echo "settling_error_mv = $&err_mv"
echo "ota_supply_ua = $&ota_ua"
echo "cmfb_supply_ua = $&cmfb_ua"
echo "pd_current_ua = $&pd_ua"
.endc
.end
