* trimbank: one side of the unit 3 trim, binary bits plus a half step behind a capacitive bridge

.subckt trimbank top vrefp vrefn vcm p1 p1b drive rest restb sel selb m3 m2 m1 m0 vdd vss

* bridge, reset to vcm in phase 1
XCB top bridge sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSH bridge vss sky130_fd_pr__cap_mim_m3_1 w=15.35 l=15.35
XMBRN bridge p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBRP bridge p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half step, vcm to vrefp
XCH bridge half sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMHD half selb hx vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHX hx drive vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHRN half rest vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHSN half selb vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHRP half restb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHSP half sel vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* magnitude bits, vrefn to vrefp
XMDR rail drive vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0PA pick0b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG0PB pick0b m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG0NA pick0b sel g0x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG0NB g0x m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT0_1 bridge plate0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMT0D plate0 pick0b rail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0R plate0 rest vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0S plate0 pick0b vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMG1PA pick1b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1PB pick1b m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1NA pick1b sel g1x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1NB g1x m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT1_1 bridge plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT1_2 bridge plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMT1D plate1 pick1b rail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1R plate1 rest vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1S plate1 pick1b vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMG2PA pick2b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2PB pick2b m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2NA pick2b sel g2x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2NB g2x m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT2_1 bridge plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_2 bridge plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_3 bridge plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT2_4 bridge plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMT2D plate2 pick2b rail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2R plate2 rest vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2S plate2 pick2b vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMG3PA pick3b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3PB pick3b m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3NA pick3b sel g3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3NB g3x m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT3_1 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_2 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_3 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_4 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_5 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_6 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_7 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCT3_8 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMT3D plate3 pick3b rail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3R plate3 rest vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3S plate3 pick3b vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
cwbridge bridge vss 5f

.ends trimbank
