cmloop: common-mode loops of both OTAs in the clocked integrators held in each phase
* Run by python3 -m nuthatch.cmloopbench, which fills in the corner's header and a copy of
* the cells in which each OTA's CMFB control node reaches its gates through a probe.
*
* Both common-mode loops close inside their OTA: the sense capacitors carry the output common
* mode to the control node (ctrl in OTA1, cmc in OTA2), whose gates steer the loads, which
* move the outputs. The probe is a zero-volt source between the control node and those gates,
* with a series step source and a shunt pulse source beside it for Tian's two injections, as
* a stability probe sits in a schematic. As in the ota1 bench, no operating point is used:
* the two integrators are clocked for nine cycles (see held.inc), in which both CMFBs settle
* by themselves, and each phase is then held while the probes take their injections. The two
* OTAs take theirs at the same moments: in every phase a switch stands open between OTA1's
* loop and OTA2's, which share only the supply, vcm and the bias pins.
.include @HEADER@
.include @NETLIST@
.include $ROOT/benches/held.inc

* input at vcm, feedback bits alternating as in the ota1 bench
vinp_source vinp_s 0 0.9
rinp vinp_s vinp 1k
vinn_source vinn_s 0 0.9
rinn vinn_s vinn 1k
vbit bit_s 0 pulse(0 {vdd} 480n 1n 1n 1999n 4u 5)
rbit bit_s bit_in 200
xbbit bit_in 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2
xbbitb bit_in 0 0 vdd vdd bitb sky130_fd_sc_hd__inv_2
ren1 vdd en1 1k
ren3 0 en3 1k
rsgn3 0 sgn3 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* the two integrators and the comparator, as in the modulator
xsc1 vinp vinn vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en1 rst
+ sum1p sum1n u1p u1n vdd 0 sc1
xota1 sum1p sum1n u1p u1n vcm ibias ibias2 p1 p1b p2 p2b vdd 0 ota1
xsc2 u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3
+ trim4 trim3 trim2 trim1 trim0 rst sum2p sum2n u2p u2n vdd 0 sc2
xota2 sum2p sum2n u2p u2n vcm ibias2 p1 p1b p2 p2b vdd 0 ota2
xcompare u2p u2n strobe decision decisionb vdd 0 comparator
xcdecision decision 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdecisionb decisionb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
set noaskquit
option klu reltol=1e-4
set width = 400
set height = 10000000

* Each held configuration gives each probe a 1 mV step and 1.2 us later a 2 fC pulse, at the
* ota1 bench's moments (the probes' sources are written into the cells by cmloopbench).
save v(xota1.ctrl) v(xota1.ctrl_gate) i(v.xota1.vprobe_step) i(v.xota1.vprobe)
save v(xota2.cmc) v(xota2.cmc_gate) i(v.xota2.vprobe_step) i(v.xota2.vprobe) v(u1p) v(u1n) v(u2p) v(u2n)
optran 0 0 0 1n 2u 0
tran 1n 30.6u 0 10n

* state that the clock left, at the end of phase 2 of cycles 6 and 8
let outcm = (v(u1p) + v(u1n))/2
let outcm2 = (v(u2p) + v(u2n))/2
meas tran cm1_cycle6 find outcm at=13.44u
meas tran cm1_cycle8 find outcm at=17.44u
meas tran cm2_cycle6 find outcm2 at=13.44u
meas tran cm2_cycle8 find outcm2 at=17.44u
echo "clocked ota1 $&cm1_cycle6 $&cm1_cycle8"
echo "clocked ota2 $&cm2_cycle6 $&cm2_cycle8"

echo "held window phase1 18.0e-6 19.2e-6 20.4e-6"
echo "held window phase2 21.4e-6 22.6e-6 23.8e-6"
echo "held window reset2 24.8e-6 26.0e-6 27.2e-6"
echo "held window reset1 28.2e-6 29.4e-6 30.6e-6"
let first = floor(length(time) - mean(time ge 17.9e-6)*length(time) + 0.5)
let last = length(time) - 1
let held_time = time[first,last]
let ota1_fb = v(xota1.ctrl)[first,last]
let ota1_fw = v(xota1.ctrl_gate)[first,last]
let ota1_ifb = i(v.xota1.vprobe_step)[first,last]
let ota1_ifw = i(v.xota1.vprobe)[first,last]
let ota2_fb = v(xota2.cmc)[first,last]
let ota2_fw = v(xota2.cmc_gate)[first,last]
let ota2_ifb = i(v.xota2.vprobe_step)[first,last]
let ota2_ifw = i(v.xota2.vprobe)[first,last]
echo "held table"
print held_time ota1_fb ota1_fw ota1_ifb ota1_ifw ota2_fb ota2_fw ota2_ifb ota2_ifw
echo "held table end"
.endc

.end
