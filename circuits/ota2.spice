* ota2: folded-cascode OTA of the second integrator, switched-capacitor CMFB

.subckt ota2 sump sumn outp outn vcm ibias2 p1 p1b p2 p2b vdd vss

* bias from ibias2 (5 uA sunk by ota1)
XMPB ibias2 ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPBN vbn ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBC vcasn ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode puts the bottom sources about 0.2 V above vss
XMPC vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode leaves 0.25 V across the top sources
XMNBC vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair and tail
XMTAIL tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMINP foldp sump tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt keeps the tail out of triode at ss and -40 C
XMINN foldn sumn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* top sources and PMOS cascodes
XMTOPP foldp ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTOPN foldn ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCPP outp vcasp foldp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPN outn vcasp foldn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes and bottom sources, driven by the CMFB
XMCNP outp vcasn botp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNN outn vcasn botn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOTP botp cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBOTN botn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB sense capacitors
XCCP outp cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN outn cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* CMFB refresh, across the outputs in phase 1 and across vcm and vbn in phase 2
XCSP sap sbp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCSN san sbn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XS1NP sap p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1PP sap p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1NN san p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1PN san p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1BP sbp p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1BN sbn p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2NP sap p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2PP sap p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2NN san p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2PN san p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2BP sbp p2 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2BN sbn p2 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
cwoutp outp vss 5f
cwoutn outn vss 5f
cwsump sump vss 3f
cwsumn sumn vss 3f
cwfoldp foldp vss 2f
cwfoldn foldn vss 2f
cwcmc cmc vss 3f

.ends ota2
