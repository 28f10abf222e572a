* lonmdac in its application: sources, clock buffers and the next stage as load
.subckt testbed vdd vss sigp sign clock1 clock2 pd trim0 trim1 trim2 trim3 trim4
+ test force0 force1 force2 force3 force4 force5 params: period=200n

* references through 25 ohm
vrefp refp_source vss 0.85
vrefn refn_source vss 0.35
vcm cm_source vss 0.6
rrefp refp_source vrefp 25
rrefn refn_source vrefn 25
rcm cm_source vcm 25

* a replica ladder on its own 25 ohm sources gives the pin vref of this corner, which the test points
* follow; taken from the stage's own pins it closes a loop that stalls the time step at ph2 edges
vreplicap replica_refp_source vss 0.85
vreplican replica_refn_source vss 0.35
rreplicap replica_refp_source replica_refp 25
rreplican replica_refn_source replica_refn 25
xreplica bench vss replica_refp replica_refn vss bench replica3 replica5 replica7 replica9 replica11 replica13 ladder
evref vrefsense vss replica_refp replica_refn 1

* input through 200 ohm a side, the largest source impedance the datasheet names
rinp sigp inp 200
rinn sign inn 200

* the bench's own cells run from their own supply, so that vdd carries the stage's current alone
vbench bench vss {vdd}

* clock pins from kit buffers
xbuffer1 ph1 clock1 bench vss sg13g2_buf_4
xbuffer2 ph2 clock2 bench vss sg13g2_buf_4

xdut vdd vss inp inn outp outn vrefp vrefn vcm ph1 ph2 pd trim0 trim1 trim2 trim3 trim4
+ test force0 force1 force2 force3 force4 force5 d0 d1 d2 d3 d4 d5 lonmdac

* decision outputs into kit inputs
xread0 dr0 d0 bench vss sg13g2_inv_1
xread1 dr1 d1 bench vss sg13g2_inv_1
xread2 dr2 d2 bench vss sg13g2_inv_1
xread3 dr3 d3 bench vss sg13g2_inv_1
xread4 dr4 d4 bench vss sg13g2_inv_1
xread5 dr5 d5 bench vss sg13g2_inv_1

* next stage: its top plates open on the ph2 edge and its input switches about 0.4 ns later,
* before ph2d opens this stage's loop; in ph1, its amplify phase, the top plates sit at its
* virtual ground. The residue is read as it holds it: loadp - topp - loadn + topn once nexttop
* has fallen through 0.5 v, before the input switches open. After that both plates of each
* capacitor float and jump, and their difference is no longer the residue
xdelay2 ph2late ph2 bench vss sg13g2_dlygate4sd3_1
xinvert2 ph2lateb ph2late bench vss sg13g2_inv_2
xtopgate nexttop ph1 ph2 bench vss sg13g2_or2_1
xnext bench vss outp outn nexttop ph2late ph2lateb ph1 topp topn loadp loadn nextstage

* time-step grid: a source corner every 0.2 ns where latches regenerate after each clock edge, so
* that no time step spans the start of a regeneration; ngspice retries a failed step from the
* failed newton iterate, and the psp devices start from it (doc/failures.rst)
vgrid1 grid1 vss pulse(0 1 0.2n 0.2n 0.2n 0.2n {period})
* the next stage's comparators regenerate late on equal inputs, while the outputs are clamped
vgrid8 grid8 vss pulse(0 1 1.0n 0.2n 0.2n 0.2n {period})
vgrid9 grid9 vss pulse(0 1 1.8n 0.2n 0.2n 0.2n {period})
vgrid2 grid2 vss pulse(0 1 95.2n 0.2n 0.2n 0.2n {period})
vgrid3 grid3 vss pulse(0 1 96.0n 0.2n 0.2n 0.2n {period})
vgrid4 grid4 vss pulse(0 1 97.6n 0.2n 0.2n 0.2n {period})
vgrid5 grid5 vss pulse(0 1 98.4n 0.2n 0.2n 0.2n {period})
vgrid6 grid6 vss pulse(0 1 99.2n 0.2n 0.2n 0.2n {period})
vgrid7 grid7 vss pulse(0 1 {period - 7.3n} 0.2n 0.2n 0.2n {period})
.ends testbed

* next stage as load: 0.5 pf per side, bottom-plate sampled with its top plates at 0.35 v, and
* its six comparators
.subckt nextstage supply vss outp outn top sample sampleb clock topp topn loadp loadn
vnextcm nextcm vss 0.6
vnexttop nextground vss 0.35
xtopp topp top nextground vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xtopn topn top nextground vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xswitchpn outp sample loadp vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xswitchpp outp sampleb loadp supply sg13_lv_pmos w=2u l=0.3u ng=1 m=1
xswitchnn outn sample loadn vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xswitchnp outn sampleb loadn supply sg13_lv_pmos w=2u l=0.3u ng=1 m=1
xloadp topp loadp cap_cmim w=18.26u l=18.26u m=1
xloadn topn loadn cap_cmim w=18.26u l=18.26u m=1
xnext1 supply vss outp outn nextcm nextcm clock nextp1 nextn1 strongarm
xnext2 supply vss outp outn nextcm nextcm clock nextp2 nextn2 strongarm
xnext3 supply vss outp outn nextcm nextcm clock nextp3 nextn3 strongarm
xnext4 supply vss outp outn nextcm nextcm clock nextp4 nextn4 strongarm
xnext5 supply vss outp outn nextcm nextcm clock nextp5 nextn5 strongarm
xnext6 supply vss outp outn nextcm nextcm clock nextp6 nextn6 strongarm
.ends nextstage
