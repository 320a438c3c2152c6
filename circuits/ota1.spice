* ota1: two-stage Miller OTA of the first integrator, switched-capacitor CMFB

* The input pair is NMOS lvt at vcm (0.9 V). In this kit a lvt NMOS of 40 um2 has about the
* same in-band flicker as a lvt PMOS of the same area, so the PMOS pair at vrefn would buy no
* noise. ibias2 sinks 5 uA from the bias pin of ota2.

.subckt ota1 sump sumn outp outn vcm ibias ibias2 p1 p1b p2 p2b vdd vss

* bias receiver and mirrors (10 uA in)
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbias2 ibias2 ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, 6 uA a side
xm1 o1n sump tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 o1p sumn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first-stage loads, steered by the CMFB through an inverting mirror
* The SC CMFB can only move ctrl in step with the output common mode, and every direct path
* into the first stage has the wrong sign, so xmcm and xmcd invert it once.
* The loads are lvt because o1 sits one second-stage Vsg below vdd, which is only 0.37 V at
* ff_hot. Standard PMOS loads (|Vt| near 1 V) leave the pair in triode at ss_cold, and
* W/L = 6.5 keeps the loads out of triode at ff_hot.
xm3 o1n pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=4 ad=7.54 as=7.54 pd=52.58 ps=52.58
xm4 o1p pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=4 ad=7.54 as=7.54 pd=52.58 ps=52.58

* inverting mirror, six units of 2 uA
* The loads' 208 um2 of gate sit on pcm. With one unit the diode put that pole near 3 MHz,
* beside the common-mode crossover, and the common-mode loop had 42 deg of margin at tt. Six
* units raise the pole about fourfold and load ctrl with more gate, which lowers the
* crossover (doc/notes/ota1-cm-loop-margin.md).
xmcd1 pcm pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcd2 pcm pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcd3 pcm pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcd4 pcm pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcd5 pcm pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcd6 pcm pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcm1 pcm ctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcm2 pcm ctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcm3 pcm ctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcm4 pcm ctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcm5 pcm ctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcm6 pcm ctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up sinks
* In reset the outputs hold the inputs, so outputs low, pair off and o1 high is a latched
* state. Half a microamp pulls o1 down once the CMFB has taken the loads off. A bench that
* starts from an operating point must start ctrl low (.ic), since ctrl floats there.
xmsinkp o1p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsinkn o1n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, 12 uA a side
* W/L = 20 keeps Vdsat near 0.13 V at ss_cold, where the top of the swing (1.31 V) leaves
* 0.31 V across xm6.
xm6p outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm6n outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm7p outp ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm7n outn ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Miller compensation with nulling resistor
xrzp o1p czp vss sky130_fd_pr__res_high_po w=0.35 l=12
xrzn o1n czn vss sky130_fd_pr__res_high_po w=0.35 l=12
xccp czp outp sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xccn czn outn sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* CMFB sense capacitors
xcsp outp ctrl sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn outn ctrl sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* CMFB refresh capacitors, on vcm and ibias in phase 1, across the sense capacitors in phase 2
* 9 x 9 um, so that each refresh still moves about a quarter of the common-mode error with the
* mirror's larger gate on ctrl. With four units and 5 x 5 um the output common mode still
* moved 14 mV from cycle 6 to cycle 8 of the clocked run.
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xs1tp rtp vcm p1 p1b vdd vss ota1_switch
xs1tn rtn vcm p1 p1b vdd vss ota1_switch
xs1bp rbp ibias p1 p1b vdd vss ota1_switch
xs1bn rbn ibias p1 p1b vdd vss ota1_switch
xs2tp rtp outp p2 p2b vdd vss ota1_switch
xs2tn rtn outn p2 p2b vdd vss ota1_switch
xs2bp rbp ctrl p2 p2b vdd vss ota1_switch
xs2bn rbn ctrl p2 p2b vdd vss ota1_switch

* wire estimate
cwoutp outp vss 20f
cwoutn outn vss 20f
cwo1p o1p vss 5f
cwo1n o1n vss 5f
cwtail tail vss 3f
cwctrl ctrl vss 3f
cwpcm pcm vss 3f

.ends ota1

* transmission gate of the CMFB
.subckt ota1_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ota1_switch
