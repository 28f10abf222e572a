* made-up core for the capacitor reader: unit sizes differ so that a swapped or halved unit shows
.subckt core vdd vss sump sumn otap otan outp outn cmc yp yn vrefn vcm bcfp bcfn bp1 bp2 bp3 bp4 bp5 bp6
+ bn1 bn2 bn3 bn4 bn5 bn6 trimp trimn
X1 sump bcfp cap_cmim l=10u w=10u
X2 bcfp sump cap_cmim l=10u w=10u
X3 sump bp1 cap_cmim l=9u w=9u
X4 sump bp2 cap_cmim l=8u w=8u
X5 sump bp3 cap_cmim l=7u w=7u
X6 bp4 sump cap_cmim l=6u w=6u
X7 sump bp5 cap_cmim l=5u w=5u
X8 sump bp6 cap_cmim
+ l=4u w=4u
X9 sumn bcfn cap_cmim l=10u w=10u
X10 sumn bcfn cap_cmim l=10u w=10u
X11 sumn bn1 cap_cmim l=9e-6 w=9e-6
X12 sumn bn2 cap_cmim l=8u w=8u
X13 sumn bn3 cap_cmim l=7u w=7u
X14 sumn bn4 cap_cmim l=6u w=6u
X15 sumn bn5 cap_cmim l=5u w=5u
X16 sumn bn6 cap_cmim l=4u w=4u
X17 sump trimp cap_cmim l=2u w=2u m=3
X18 sumn trimn cap_cmim l=2u w=2u m=3
X19 vss vss cap_cmim l=10u w=10u
X20 otap sump xota_tail vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X21 otan sumn xota_tail vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X22 sump p1a vrefn vss sg13_lv_nmos w=4u l=0.13u
Cw0 bcfp sump 2f
Cw1 sump bp1 1.5f
Cw2 bn1 sump 0.25f
Cw3 sump vss 100f
Cw4 sump sumn 8f
Cw5 sumn vss 90f
Cw6 bp3 bn3 0.5f
.ends core
.subckt strongarm vdd vss inp inn refp refn clk outp outn
XC1 inp outp cap_cmim w=9u l=9u
.ends strongarm
