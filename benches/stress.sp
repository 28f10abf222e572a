bootstrapped input switch: largest voltage across any device, release from power-down and p1d edges
* the peaks sit on edges: with the default reltol they come out up to 3% lower
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* clock pins from kit buffers, as in the stage testbenches
vclock1 clock1 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n 200n)
vclock2 clock2 0 pulse(0 {vdd} 97.5n 0.2n 0.2n 94.8n 200n)
xbuffer1 ph1 clock1 vdd 0 sg13g2_buf_4
xbuffer2 ph2 clock2 vdd 0 sg13g2_buf_4

* asleep, released at 90 ns, asleep again in the middle of the fourth ph1
vsleep sleep 0 pwl(0 {vdd} 90n {vdd} 90.2n 0 850n 0 850.2n {vdd})
xbuffer3 pd sleep vdd 0 sg13g2_buf_2

* one clock generator for three switches; the third adds about 7 fF to the stage's load
xclock vdd 0 ph1 ph2 pd pdb p1 p1b p1a p1ab p1d p1db p2 p2b p2d p2db cmp init initb clkgen
cwp1d p1d 0 30f

* inputs through 200 ohm: both ends of the range, and a full-scale sine
vlow sourcelow 0 0.35
vhigh sourcehigh 0 0.85
vmove sourcemove 0 sin(0.6 0.25 2.3meg)
rlow sourcelow inlow 200
rhigh sourcehigh inhigh 200
rmove sourcemove inmove 200
cwlow inlow 0 60f
cwhigh inhigh 0 60f
cwmove inmove 0 60f

* top plates held at vrefn through 25 ohm
vplates platesource 0 0.35
rplates platesource plates 25

xlow vdd 0 inlow p1d p1db pd cflow b1low b2low b3low b4low b5low b6low bootsw
xcflow1 plates cflow cap_cmim w=9.1u l=9.1u m=1
xcflow2 plates cflow cap_cmim w=9.1u l=9.1u m=1
xb1low plates b1low cap_cmim w=9.1u l=9.1u m=1
xb2low plates b2low cap_cmim w=9.1u l=9.1u m=1
xb3low plates b3low cap_cmim w=9.1u l=9.1u m=1
xb4low plates b4low cap_cmim w=9.1u l=9.1u m=1
xb5low plates b5low cap_cmim w=9.1u l=9.1u m=1
xb6low plates b6low cap_cmim w=9.1u l=9.1u m=1

xhigh vdd 0 inhigh p1d p1db pd cfhigh b1high b2high b3high b4high b5high b6high bootsw
xcfhigh1 plates cfhigh cap_cmim w=9.1u l=9.1u m=1
xcfhigh2 plates cfhigh cap_cmim w=9.1u l=9.1u m=1
xb1high plates b1high cap_cmim w=9.1u l=9.1u m=1
xb2high plates b2high cap_cmim w=9.1u l=9.1u m=1
xb3high plates b3high cap_cmim w=9.1u l=9.1u m=1
xb4high plates b4high cap_cmim w=9.1u l=9.1u m=1
xb5high plates b5high cap_cmim w=9.1u l=9.1u m=1
xb6high plates b6high cap_cmim w=9.1u l=9.1u m=1

xmove vdd 0 inmove p1d p1db pd cfmove b1move b2move b3move b4move b5move b6move bootsw
xcfmove1 plates cfmove cap_cmim w=9.1u l=9.1u m=1
xcfmove2 plates cfmove cap_cmim w=9.1u l=9.1u m=1
xb1move plates b1move cap_cmim w=9.1u l=9.1u m=1
xb2move plates b2move cap_cmim w=9.1u l=9.1u m=1
xb3move plates b3move cap_cmim w=9.1u l=9.1u m=1
xb4move plates b4move cap_cmim w=9.1u l=9.1u m=1
xb5move plates b5move cap_cmim w=9.1u l=9.1u m=1
xb6move plates b6move cap_cmim w=9.1u l=9.1u m=1

* lonmdac.stress reads every terminal of every device of the switches from the raw file
.control
save all
tran 0.5n 900n
set filetype=binary
write stress.raw
.endc
.end
