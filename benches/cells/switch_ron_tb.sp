switch on-resistance at ss_cold, 1.14 V
.include build/corner_ss_cold.spice

.param vsig=0.6

vsup vdd 0 {vdd}
vin in 0 {vsig}

* nmos top-plate switch, w 2u l 0.13u
vdn1 in n1 1m
xn1 in vdd n1 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* transmission gate, l 0.3u
vdt3 in t3 1m
xt3n in vdd t3 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xt3p in 0 t3 vdd sg13_lv_pmos w=4u l=0.3u ng=1 m=1

* transmission gate, l 0.5u
vdt5 in t5 1m
xt5n in vdd t5 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xt5p in 0 t5 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* pmos reference switch, w 2u l 0.13u
vdp1 in p1 1m
xp1 in 0 p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.control
dc vin 0.3 0.9 0.05
let r_nmos_top = 1m/abs(i(vdn1))
let r_tgate_l03 = 1m/abs(i(vdt3))
let r_tgate_l05 = 1m/abs(i(vdt5))
let r_pmos_ref = 1m/abs(i(vdp1))
let vinv = v(in)
let n = length(vinv)
echo "table nmos top-plate (w 2u l 0.13u) and nmos reference switch, ss_cold"
let k = 0
while k < n
  if vinv[k] < 0.451
    let v0 = vinv[k]
    let r0 = r_nmos_top[k]
    echo "nmos vin = $&v0 ron = $&r0"
  end
  let k = k + 1
end
echo "table transmission gates (n 2u, p 4u), ss_cold"
let k = 0
while k < n
  if vinv[k] > 0.349
    if vinv[k] < 0.851
      let v0 = vinv[k]
      let r0 = r_tgate_l03[k]
      let r1 = r_tgate_l05[k]
      echo "tgate vin = $&v0 ron_l03 = $&r0 ron_l05 = $&r1"
    end
  end
  let k = k + 1
end
echo "table pmos reference switch (w 2u l 0.13u), ss_cold"
let k = 0
while k < n
  if vinv[k] > 0.749
    let v0 = vinv[k]
    let r0 = r_pmos_ref[k]
    echo "pmos vin = $&v0 ron = $&r0"
  end
  let k = k + 1
end
meas dc ron_tgate_l03_max max r_tgate_l03 from=0.35 to=0.85
meas dc ron_tgate_l05_max max r_tgate_l05 from=0.35 to=0.85
.endc
.end
