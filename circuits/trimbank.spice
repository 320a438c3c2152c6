* trimbank: one side of the unit 3 trim, binary bits plus a half step behind a three-level bridge

.subckt trimbank top vrefp vrefn vcm p1 p1b drive rest restb sel selb m3 m2 m1 m0 vdd vss

* Every capacitor is the 5 x 5 um Cu of sc2, so counts alone set the step. The kit's MIM width
* offset moves with the corner and shifts a capacitor smaller than Cu by more than Cu, which
* made the step of a bank of 2 x 2 um capacitors follow the corner.
*
* A charge q on bridge3 reaches top as q/303. The levels total 3, 6 and 18 Cu with 1 Cu in
* series between them, and 18 x (6 - 1/18) x (3 - 1/5.94) = 303. One magnitude bit (1 Cu over
* 0.8 V) against unit 3's differential charge (2 x Cu x 0.4 V) is then 0.330 % with no wiring.
* The counts are sized for the extracted layout of sc2, which adds about 30, 46 and 100 fF on
* bridge1, bridge2 and bridge3 (wiring and the 2.6 fF that Magic finds on each unit) and brings
* the step to about 0.27 %. The schematic alone reads the larger step.

* bridge, every level reset to vcm in phase 1
* At ss, -40 C and 1.62 V a standard PMOS is off at vcm and a 0.42 um lvt NMOS measures
* 2.8 MOhm, far too slow for a phase. bridge1 and bridge2 stay within about 0.1 V of vcm, so
* their reset PMOS are lvt devices (69 kOhm there). bridge3 rises to within 60 mV of the supply
* at the largest code, where an lvt PMOS leaked 70 mV of it away in phase 2 at fs, 85 C and
* 1.62 V, so its PMOS stays standard and a 4 um lvt NMOS (50 kOhm) resets it.
XCB1 top bridge1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS1_1 bridge1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMB1N bridge1 p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1P bridge1 p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCB2 bridge1 bridge2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS2_1 bridge2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS2_2 bridge2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS2_3 bridge2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS2_4 bridge2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMB2N bridge2 p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2P bridge2 p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCB3 bridge2 bridge3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS3_1 bridge3 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMB3N bridge3 p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3P bridge3 p1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half step, vcm to vrefp
* One Cu over half the bits' swing gives the half step without a capacitor smaller than Cu.
XCH bridge3 half sky130_fd_pr__cap_mim_m3_1 w=5 l=5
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
XCT0_1 bridge3 plate0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMT0D plate0 pick0b rail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0R plate0 rest vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0S plate0 pick0b vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMG1PA pick1b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1PB pick1b m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1NA pick1b sel g1x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1NB g1x m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT1_1 bridge3 plate1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT1_2 bridge3 plate1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMT1D plate1 pick1b rail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1R plate1 rest vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1S plate1 pick1b vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMG2PA pick2b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2PB pick2b m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2NA pick2b sel g2x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2NB g2x m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT2_1 bridge3 plate2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT2_2 bridge3 plate2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT2_3 bridge3 plate2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT2_4 bridge3 plate2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMT2D plate2 pick2b rail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2R plate2 rest vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2S plate2 pick2b vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMG3PA pick3b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3PB pick3b m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3NA pick3b sel g3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3NB g3x m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT3_1 bridge3 plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT3_2 bridge3 plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT3_3 bridge3 plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT3_4 bridge3 plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT3_5 bridge3 plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT3_6 bridge3 plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT3_7 bridge3 plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT3_8 bridge3 plate3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMT3D plate3 pick3b rail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3R plate3 rest vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3S plate3 pick3b vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trimbank
