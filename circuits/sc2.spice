* sc2: switched capacitors, DAC units and reset of the second integrator

.include trimbank.spice

.subckt sc2 inp inn vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3 trim4 trim3 trim2 trim1 trim0 rst sump sumn outp outn vdd vss

* integrating capacitors, Ci2 = 16 Cu
XCIP1 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP2 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP3 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP4 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP5 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP6 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP7 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP8 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP9 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP10 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP11 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP12 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP13 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP14 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP15 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP16 sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN9 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN10 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN11 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN12 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN13 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN14 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN15 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN16 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* sampling capacitors, Cs2 = 4 Cu
XCSP1 topp samp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP2 topp samp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP3 topp samp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP4 topp samp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN1 topn samn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN2 topn samn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN3 topn samn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN4 topn samn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* DAC units 1 and 2 on bit, unit 3 on en3 and sgn3
XCDP1 topp dac12p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDP2 topp dac12p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDP3 topp dac3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDN1 topn dac12n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDN2 topn dac12n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDN3 topn dac3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* top plates, to vcm in phase 1 and to the summing nodes in phase 2
XMTVPN topp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTVPP topp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTSPN topp p2 sump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTSPP topp p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTVNN topn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTVNP topn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTSNN topn p2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTSNP topn p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cs2 driven plates
XMSIPN samp p1d inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSIPP samp p1db inp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSVPN samp p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSVPP samp p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSINN samn p1d inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINP samn p1db inn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSVNN samn p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSVNP samn p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* units 1 and 2
XMG12PPA up12 p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG12PPB up12 bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG12PNA up12 p2d g12px vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG12PNB g12px bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG12PIN dn12 up12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG12PIP dn12 up12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG12NPA un12 p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG12NPB un12 bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG12NNA un12 p2d g12nx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG12NNB g12nx bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG12NIN dp12 un12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG12NIP dp12 un12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD12VPN dac12p p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12VPP dac12p p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD12RP dac12p up12 vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD12FP dac12p dp12 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12VNN dac12n p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12VNP dac12n p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD12RN dac12n un12 vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD12FN dac12n dn12 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 3 and the trim drive
XMGSIN sgn3b sgn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGSIP sgn3b sgn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3PPA up3 p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3PPB up3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3PPC up3 sgn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3PNA up3 p2d g3px vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3PNB g3px en3 g3py vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3PNC g3py sgn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3PIN dn3 up3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3PIP dn3 up3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3NPA un3 p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3NPB un3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3NPC un3 sgn3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3NNA un3 p2d g3nx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3NNB g3nx en3 g3ny vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3NNC g3ny sgn3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3NIN dp3 un3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3NIP dp3 un3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The trim drive takes p2d and en3 only, never sgn3. The trim must add the same charge for
* either sign of e, because it cancels the even part of unit 3's differential charge (the
* imbalance), which shows as HD2.
XMGDRPA drive p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGDRPB drive en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGDRNA drive p2d gdrx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGDRNB gdrx en3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGRSPA rest p1db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGRSPB rest en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGRSNA rest p1db grsx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGRSNB grsx en3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGRSIN restb rest vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGRSIP restb rest vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3VPN dac3p rest vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3VPP dac3p restb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3RP dac3p up3 vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3FP dac3p dp3 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3VNN dac3n rest vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3VNP dac3n restb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3RN dac3n un3 vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3FN dac3n dn3 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim banks, P side for a positive code
XMGTIN trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGTIP trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRIMP topp vrefp vrefn vcm p1 p1b drive rest restb trim4b trim4 trim3 trim2 trim1 trim0 vdd vss trimbank
XTRIMN topn vrefp vrefn vcm p1 p1b drive rest restb trim4 trim4b trim3 trim2 trim1 trim0 vdd vss trimbank

* reset
XMGRIN rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGRIP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRSPN sump rst outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSPP sump rstb outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSNN sumn rst outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSNP sumn rstb outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sc2
