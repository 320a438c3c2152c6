trimcharge: even charge of unit 3 over the 32 trim codes, clocked second integrator

.include $ROOT/circuits/sc2.spice
.include $ROOT/circuits/ota2.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/benches/supply.inc

.csparam vdd_level = {vdd}

* on-chip supply decoupling
cdecouple vdd 0 100p

* ota1's bias receiver, 5 uA from ibias2
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbias2 ibias2 ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clock phases through kit buffers, 2 us cycle, starting 500 ns into phase 1
vp1 p1_s 0 pulse({vdd} 0 470n 1n 1n 1039n 2u)
vp1d p1d_s 0 pulse({vdd} 0 480n 1n 1n 1034n 2u)
vp2 p2_s 0 pulse(0 {vdd} 500n 1n 1n 969n 2u)
vp2d p2d_s 0 pulse(0 {vdd} 505n 1n 1n 974n 2u)
vstrobe strobe_s 0 pulse(0 {vdd} 472n 1n 1n 1017n 2u)
rp1 p1_s p1_in 200
rp1d p1d_s p1d_in 200
rp2 p2_s p2_in 200
rp2d p2d_s p2d_in 200
rstrobe strobe_s strobe_in 200
xbp1 p1_in 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbp1b p1_in 0 0 vdd vdd p1b sky130_fd_sc_hd__inv_2
xbp1d p1d_in 0 0 vdd vdd p1d sky130_fd_sc_hd__buf_2
xbp1db p1d_in 0 0 vdd vdd p1db sky130_fd_sc_hd__inv_2
xbp2 p2_in 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbp2b p2_in 0 0 vdd vdd p2b sky130_fd_sc_hd__inv_2
xbp2d p2d_in 0 0 vdd vdd p2d sky130_fd_sc_hd__buf_2
xbp2db p2d_in 0 0 vdd vdd p2db sky130_fd_sc_hd__inv_2
xbstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__clkbuf_2

* two transfers, e = +1 with v = +1, then e = -1 with v = -1
* bit changes just after the strobe, sgn3 at the start of the cycle.
vbit bit_s 0 pwl(0 {vdd} 2.48u {vdd} 2.481u 0)
vsign sign_s 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
venable enable_s 0 {vdd}
rbit bit_s bit_in 200
rsign sign_s sign_in 200
renable enable_s enable_in 200
xbbit bit_in 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2
xbbitb bit_in 0 0 vdd vdd bitb sky130_fd_sc_hd__inv_2
xbsign sign_in 0 0 vdd vdd sgn3 sky130_fd_sc_hd__buf_2
xbenable enable_in 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_2

* reset released in the first phase 1
vreset rst_s 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
rreset rst_s rst 200

* trim pins, rewritten for each code
vtrim4 trim4_s 0 0
vtrim3 trim3_s 0 0
vtrim2 trim2_s 0 0
vtrim1 trim1_s 0 0
vtrim0 trim0_s 0 0
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

* first integrator's outputs at vcm
ru1p vcm u1p 1k
ru1n vcm u1n 1k

* wiring of the phase lines as in the modulator
cwp1 p1 0 80f
cwp1b p1b 0 80f
cwp1d p1d 0 80f
cwp1db p1db 0 80f
cwp2 p2 0 80f
cwp2b p2b 0 80f
cwp2d p2d 0 80f
cwp2db p2db 0 80f
cwbit bit 0 80f
cwbitb bitb 0 80f

* second integrator and its comparator
xsc2 u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3
+ trim4 trim3 trim2 trim1 trim0 rst sump sumn outp outn vdd 0 sc2
xota2 sump sumn outp outn vcm ibias2 p1 p1b p2 p2b vdd 0 ota2
xcompare outp outn strobe decision decisionb vdd 0 comparator
cwoutp outp 0 15f
cwoutn outn 0 15f

* operating point of the CMFB
* cmc has no DC path. For the operating point it is held through 1 kH at the value that
* the switched-capacitor CMFB settles to, found by bisection below. Over the few cycles of
* the run the inductor is open, and a larger one makes the time step collapse.
vcmchold cmchold 0 0.65
lcmchold cmchold xota2.cmc 1k

.control
set noaskquit
option numdgt=7
option reltol=1e-4

* CMFB steady state, (outp + outn)/2 - cmc = vcm - vbn
set low = 0.2
set high = 1.2
set step = 0
while $step lt 24
  let middle = ($low + $high)/2
  alter vcmchold dc = middle
  op
  let excess = (v(outp) + v(outn))/2 - v(xota2.cmc) - v(vcm) + v(xota2.vbn)
  if excess gt 0
    set low = $&middle
  else
    set high = $&middle
  end
  destroy
  let next = $step + 1
  set step = $&next
end
let middle = ($low + $high)/2
alter vcmchold dc = middle

* u2 is read in phase 1, before the first transfer, between them and after the second.
* Unit 3's charge at each sign is the transfer less that of a run with en3 low.
set failed = 0
set pluses = ( )
set minuses = ( )
set run = 0
while $run lt 33
  if $run = 32
    alter venable dc = 0
  else
    let code = $run - 15.5
    let magnitude = abs(code) - 0.5
    alter vtrim4 dc = vdd_level*(code lt 0)
    alter vtrim3 dc = vdd_level*floor(magnitude/8)
    alter vtrim2 dc = vdd_level*(floor(magnitude/4) - 2*floor(magnitude/8))
    alter vtrim1 dc = vdd_level*(floor(magnitude/2) - 2*floor(magnitude/4))
    alter vtrim0 dc = vdd_level*(magnitude - 2*floor(magnitude/2))
  end
  tran 1n 4.5u 0 20n
  let finish = time[length(time) - 1]
  let u2 = v(outp) - v(outn)
  let window = (time gt 0.42u)*(time lt 0.46u)
  let before = mean(u2*window)/mean(window)
  let window = (time gt 2.42u)*(time lt 2.46u)
  let between = mean(u2*window)/mean(window)
  let window = (time gt 4.42u)*(time lt 4.46u)
  let after = mean(u2*window)/mean(window)
  if finish lt 4.49e-6
    set failed = 1
  end
  let plus = between - before
  let minus = after - between
  set pluses = ( $pluses $&plus )
  set minuses = ( $minuses $&minus )
  destroy
  let next = $run + 1
  set run = $&next
end

* even charge in % of the signed charge, codes -15.5 to +15.5
if $failed = 0
  let signed_ref = ($pluses[33] - $minuses[33])/2
  let even_ref = ($pluses[33] + $minuses[33])/2
  let percents = vector(32)
  set run = 1
  while $run le 32
    let signed = ($pluses[$run] - $minuses[$run])/2 - signed_ref
    let even = ($pluses[$run] + $minuses[$run])/2 - even_ref
    let percents[$run - 1] = 100*even/signed
    let next = $run + 1
    set run = $&next
  end
  let steps = percents[1,31] - percents[0,30]
  let step_min_pct = vecmin(steps)
  let step_max_pct = vecmax(steps)
  let range_low_pct = percents[0]
  let range_high_pct = percents[31]
  let range_min_pct = abs(range_high_pct)
  if abs(range_low_pct) lt range_min_pct
    let range_min_pct = abs(range_low_pct)
  end
  let imbalance_pct = (percents[15] + percents[16])/2
  let imbalance_abs_pct = abs(imbalance_pct)
  let unit3_mv = 1e3*(($pluses[17] - $minuses[17])/2 - signed_ref)
  print percents
  echo "step_min_pct = $&step_min_pct"
  echo "step_max_pct = $&step_max_pct"
  echo "range_low_pct = $&range_low_pct"
  echo "range_high_pct = $&range_high_pct"
  echo "range_min_pct = $&range_min_pct"
  echo "imbalance_pct = $&imbalance_pct"
  echo "imbalance_abs_pct = $&imbalance_abs_pct"
  echo "unit3_mv = $&unit3_mv"
end
.endc

.end
