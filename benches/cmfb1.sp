cmfb1: output common-mode step on the clocked first integrator, against a copy without the step
.include $ROOT/circuits/clockgen.spice
.include $ROOT/circuits/sc1.spice
.include $ROOT/circuits/ota1.spice
.include $ROOT/circuits/sc2.spice

* one first integrator with its own clock generator and the second integrator as its load
* The second integrator is held in reset with its outputs at vcm through 100 kOhm, in place
* of the second OTA, whose bias diode stays as the load of ibias2.
.subckt integrator clk rst vinp vinn vrefp vrefn vcm ibias u1p u1n vdd vss
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db strobe lclk vdd vss clockgen
xsc1 vinp vinn vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en1 rst
+ sum1p sum1n u1p u1n vdd vss sc1
xota1 sum1p sum1n u1p u1n vcm ibias ibias2 p1 p1b p2 p2b vdd vss ota1
xsc2 u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb vss vss
+ vss vss vss vss vss vdd sum2p sum2n u2p u2n vdd vss sc2
rhold2p u2p vcm 100k
rhold2n u2n vcm 100k
xmbias2 ibias2 ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* first-stage DAC off, so the outputs hold their differential level
rbit bit vdd 1k
rbitb bitb vss 1k
ren1 en1 vss 1k

* loads of the unused clock outputs and the phase wiring
cwstrobe strobe vss 10f
cwlclk lclk vss 10f
cwp1 p1 vss 40f
cwp1b p1b vss 40f
cwp1d p1d vss 40f
cwp1db p1db vss 40f
cwp2 p2 vss 40f
cwp2b p2b vss 40f
cwp2d p2d vss 40f
cwp2db p2db vss 40f
cwu1p u1p vss 20f
cwu1n u1n vss 20f
cwibias2 ibias2 vss 20f
.ends integrator

* supply, references and one bias current for each copy
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
vrefp_source vrefp_s 0 1.3
rrefp vrefp_s vrefp 100
vrefn_source vrefn_s 0 0.5
rrefn vrefn_s vrefn 100
vcm_source vcm_s 0 0.9
rcm vcm_s vcm 100
ibias_step vdd ibias_a 10u
ibias_still vdd ibias_b 10u

* sampling clock through a kit clock buffer
vclock clock_s 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclock clock_s clock_in 200
xclockbuffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* reset through cycle 0
vreset reset_s 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
rreset reset_s rst 1k

* input 0.1 V differential about vcm
vinp_source vinp_s 0 0.95
rinp vinp_s vinp 1k
vinn_source vinn_s 0 0.85
rinn vinn_s vinn 1k

xstep clk rst vinp vinn vrefp vrefn vcm ibias_a u1pa u1na vdd 0 integrator
xstill clk rst vinp vinn vrefp vrefn vcm ibias_b u1pb u1nb vdd 0 integrator

* common-mode step on both outputs of one copy
* 150 mV through 1 pF on each side, 100 ns into phase 1 of cycle 6
vstep step_s 0 pwl(0 0 12.1u 0 12.102u 0.15)
rstep step_s step 100
xcstepp step u1pa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcstepn step u1na sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcstillp 0 u1pb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcstilln 0 u1nb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Start from a low CMFB control level. Left to the operating point, ctrl floats, and a high
* level is a latched state in reset (outputs low, pair off), from which start-up is slow.
.ic v(xstep.xota1.ctrl)=0 v(xstill.xota1.ctrl)=0

.save v(u1pa) v(u1na) v(u1pb) v(u1nb)
.tran 2n 13.3u

.control
run
let cm_step = (v(u1pa) + v(u1na))/2
let cm_still = (v(u1pb) + v(u1nb))/2
let error = cm_step - cm_still
meas tran peak max error from=12.1u to=12.15u
meas tran after find error at=13.1u
if length(peak) gt 0 & length(after) gt 0
  let jump_mv = 1000*peak
  let settle_mv = 1000*abs(after)*100/jump_mv
  echo "jump_mv = $&jump_mv"
  echo "settle_mv = $&settle_mv"
end
.endc

.end
