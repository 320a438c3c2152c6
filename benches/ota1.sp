ota1: loop gain of the clocked first integrator held in each phase, DC gain over the swing, tail margin
.include $ROOT/circuits/sc1.spice
.include $ROOT/circuits/ota1.spice
.include $ROOT/circuits/sc2.spice
.include $ROOT/circuits/ota2.spice
.include $ROOT/circuits/comparator.spice

* How the loop is measured
* The switched-capacitor CMFB holds OTA1's control node by charge alone, and an operating
* point puts such a node where its junction leakage balances, which the clocked circuit never
* does. So no operating point is used. The run starts from zero with the supply on, clocks
* the modulator's two integrators for nine cycles, in which both CMFBs settle by themselves,
* and then stops the clock, holding each configuration in turn as the circuit would be
* inside that phase. In each held configuration a 1 mV step at the series source and a 2 fC
* pulse at the shunt source are the two injections of Tian's loop gain, and nuthatch.heldloop
* turns their responses into the loop gain and its phase margin. The held circuit is linear
* and time-invariant around the state that the clock left, so these are the loop gain that
* the clocked circuit has in that phase.
.include $ROOT/benches/held.inc

* input at vcm through the preamplifier's output resistance
vinp_source vinp_s 0 0.9
rinp vinp_s vinp 1k
vinn_source vinn_s 0 0.9
rinn vinn_s vinn 1k

* feedback bits alternate every cycle, 1 in even cycles, changing just after the strobe
* Both DACs act and unit 3 is idle, so u1 moves 0.1 V each way and is back near vcm at the
* end of every even cycle. The bit stays 0 once the clock stops.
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

* first integrator, opened at the OTA inputs
* Each side has a series voltage source and a shunt current source for Tian's two
* injections, driven in antiphase on the two sides. The series sources also carry the
* offsets of the gain sweep. The sense source only reads the OTA's input difference,
* times 1e4, so that the solver resolves it to well under a microvolt, and the RC after it
* smooths the solver's ringing.
xsc1 vinp vinn vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en1 rst
+ sump sumn u1p u1n vdd 0 sc1
vinjp injp sump dc 0
vprobep injp inp 0
iinjp 0 injp dc 0
vinjn injn sumn dc 0
vproben injn inn 0
iinjn injn 0 dc 0
xota1 inp inn u1p u1n vcm ibias ibias2 p1 p1b p2 p2b vdd 0 ota1
esense sense_raw 0 inp inn 1e4
rsense sense_raw sense 1k
csense sense 0 20p

* second integrator, its OTA and the comparator, as in the modulator
xsc2 u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3
+ trim4 trim3 trim2 trim1 trim0 rst sum2p sum2n u2p u2n vdd 0 sc2
xota2 sum2p sum2n u2p u2n vcm ibias2 p1 p1b p2 p2b vdd 0 ota2
xcompare u2p u2n strobe decision decisionb vdd 0 comparator
xcdecision decision 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdecisionb decisionb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.csparam supply={vdd}

.control
set noaskquit
option klu reltol=1e-4
set width = 400
set height = 10000000

* Injections
* A 1 mV step of the series sources, then a 2 fC pulse of the shunt sources, in each held
* configuration (see held.inc), then the gain sweep in phase 1, each swing s held at s - 20 mV
* for 1.5 us and at s + 20 mV for 1 us. The settling tail after a step of the swing is slow
* to the microvolt at the OTA's input, which the gain needs.
set swings = ( -0.41 -0.328 -0.246 -0.164 -0.082 0.001 0.082 0.164 0.246 0.328 0.41 )
set series_p = ( 0 0 )
set series_n = ( 0 0 )
set shunt = ( 0 0 )
let level = 0
foreach start 18.0e-6 21.4e-6 24.8e-6 28.2e-6
  let step_at = $start
  let ramp_end = step_at + 10e-9
  let next_level = 0.5e-3 - level
  let low = -level
  let next_low = -next_level
  set series_p = ( $series_p $&step_at $&low $&ramp_end $&next_low )
  set series_n = ( $series_n $&step_at $&level $&ramp_end $&next_level )
  let level = next_level
  let pulse_at = step_at + 1.2e-6
  let pulse_top = pulse_at + 1e-9
  let pulse_end = pulse_top + 2e-9
  let pulse_off = pulse_end + 1e-9
  set shunt = ( $shunt $&pulse_at 0 $&pulse_top 1e-6 $&pulse_end 1e-6 $&pulse_off 0 )
end
set reads = ( )
let sweep_at = 31e-6
let settle = 1.5e-6
foreach swing $swings
  foreach side -1 1
    let target = $swing + $side*20e-3
    let ramp_end = sweep_at + 50e-9
    let low = -level
    let next_low = -target
    set series_p = ( $series_p $&sweep_at $&low $&ramp_end $&next_low )
    set series_n = ( $series_n $&sweep_at $&level $&ramp_end $&target )
    let level = target
    let read_at = sweep_at + settle - 50e-9
    set reads = ( $reads $&read_at )
    let sweep_at = sweep_at + settle
    let settle = 1.25e-6 + 0.25e-6*$side
  end
end
let finish = sweep_at
alter @vinjp[pwl] = [ $series_p ]
alter @vinjn[pwl] = [ $series_n ]
alter @iinjp[pwl] = [ $shunt ]
alter @iinjn[pwl] = [ $shunt ]

* The 10 ns limit on the step keeps the held responses sampled finely enough for their
* transforms up to 100 MHz (phase within 0.1 deg of a 2 ns limit at tt).
save v(sump) v(sumn) v(inp) v(inn) i(vinjp) i(vinjn) i(vprobep) i(vproben) v(u1p) v(u1n) v(u2p) v(u2n) v(sense)
save @m.xota1.xmtail.msky130_fd_pr__nfet_01v8[vds] @m.xota1.xmtail.msky130_fd_pr__nfet_01v8[vdsat] @m.xota1.xmtail.msky130_fd_pr__nfet_01v8[id]
optran 0 0 0 1n 2u 0
tran 1n $&finish 0 10n

* state that the clock left, at the end of phase 2 of cycles 6 and 8
let outcm = (v(u1p) + v(u1n))/2
let outcm2 = (v(u2p) + v(u2n))/2
meas tran cm1_cycle6 find outcm at=13.44u
meas tran cm1_cycle8 find outcm at=17.44u
meas tran cm2_cycle6 find outcm2 at=13.44u
meas tran cm2_cycle8 find outcm2 at=17.44u
echo "clocked ota1 $&cm1_cycle6 $&cm1_cycle8"
echo "clocked ota2 $&cm2_cycle6 $&cm2_cycle8"

* held responses, read by nuthatch.heldloop
echo "held window phase1 18.0e-6 19.2e-6 20.4e-6"
echo "held window phase2 21.4e-6 22.6e-6 23.8e-6"
echo "held window reset2 24.8e-6 26.0e-6 27.2e-6"
echo "held window reset1 28.2e-6 29.4e-6 30.6e-6"
let first = floor(length(time) - mean(time ge 17.9e-6)*length(time) + 0.5)
let last = floor(length(time) - mean(time gt 30.6e-6)*length(time) + 0.5)
let held_time = time[first,last]
let held_fb = v(sump)[first,last] - v(sumn)[first,last]
let held_fw = v(inp)[first,last] - v(inn)[first,last]
let held_ifb = i(vinjp)[first,last] - i(vinjn)[first,last]
let held_ifw = i(vprobep)[first,last] - i(vproben)[first,last]
echo "held table"
print held_time held_fb held_fw held_ifb held_ifw
echo "held table end"

* gain sweep, phase 1: the output difference and the sensed input difference change between
* s - 20 mV and s + 20 mV, and the tail's margin and current
let tail_vds = @m.xota1.xmtail.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xota1.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_id = @m.xota1.xmtail.msky130_fd_pr__nfet_01v8[id]
let point = 1
foreach swing $swings
  foreach side minus plus
    let read_at = $reads[$&point]
    let at = floor(length(time) - mean(time ge read_at)*length(time) + 0.5)
    let out_$side = v(u1p)[at]
    let outn_$side = v(u1n)[at]
    let sense_$side = v(sense)[at]
    let vds_$side = tail_vds[at]
    let vdsat_$side = tail_vdsat[at]
    let id_$side = tail_id[at]
    let point = point + 1
  end
  let level = (out_minus - outn_minus + out_plus - outn_plus)/4
  let output_step = (out_plus - outn_plus) - (out_minus - outn_minus)
  let sensed_step = sense_plus - sense_minus
  let tail_margin = vds_minus - vdsat_minus
  if vds_plus - vdsat_plus lt tail_margin
    let tail_margin = vds_plus - vdsat_plus
  end
  let tail_current = (id_minus + id_plus)/2
  echo "sweep $swing $&level $&output_step $&sensed_step $&tail_margin $&tail_current"
end
.endc

.end
