ota2: phase margin in phase 1, phase 2 and reset, DC gain over the output swing

.include $ROOT/circuits/sc2.spice
.include $ROOT/circuits/ota2.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/benches/supply.inc

.param phase1 = 1
.param phase2 = 0
.param reset = 0

* ota1's bias receiver, sinking 5 uA from each copy's ibias2
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbias2 ibias2 ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbias3 gain_ibias2 ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* static phase levels
vp1 p1_s 0 {vdd*phase1}
vp1b p1b_s 0 {vdd*(1-phase1)}
vp2 p2_s 0 {vdd*phase2}
vp2b p2b_s 0 {vdd*(1-phase2)}
vstrobe strobe_s 0 {vdd*phase2}
vreset rst_s 0 {vdd*reset}
rp1 p1_s p1 200
rp1d p1_s p1d 200
rp1b p1b_s p1b 200
rp1db p1b_s p1db 200
rp2 p2_s p2 200
rp2d p2_s p2d 200
rp2b p2b_s p2b 200
rp2db p2b_s p2db 200
rstrobe strobe_s strobe 200
rreset rst_s rst 200

* feedback sign and unit 3 active with the trim at +1/2 step
vhigh high_s 0 {vdd}
rbit high_s bit 200
ren3 high_s en3 200
rsgn3 high_s sgn3 200
rbitb 0 bitb 200
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* first integrator's outputs, held at vcm
ru1p vcm u1p 1k
ru1n vcm u1n 1k

* second integrator and its comparator
xsc2 u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3
+ trim4 trim3 trim2 trim1 trim0 rst netp netn outp outn vdd 0 sc2
xota2 gatep gaten outp outn vcm ibias2 p1 p1b p2 p2b vdd 0 ota2
xcompare outp outn strobe decision decisionb vdd 0 comparator
xcdecision decision 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdecisionb decisionb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* loop break at the OTA input (voltage and current injection)
vinjectp gatep netp dc 0 ac 0
vinjectn gaten netn dc 0 ac 0 180
iinjectp 0 gatep dc 0 ac 0
iinjectn 0 gaten dc 0 ac 0 180

* DC holds
* The summing nodes and the CMFB's control node (cmc inside ota2) have no DC path in a static
* phase. The summing nodes are held at vcm through 1 TOhm, and cmc through 1 GH at the value
* that the switched-capacitor CMFB settles to, found by bisection below. Both are open at the
* frequencies of interest.
vsumhold sumhold 0 0.9
rholdp gatep sumhold 1T
rholdn gaten sumhold 1T
vcmchold cmchold 0 0.65
lcmchold cmchold xota2.cmc 1G

* gain copy, unity DC feedback with a differential offset
xgain gain_sump gain_sumn gain_outp gain_outn vcm gain_ibias2 p1 p1b p2 p2b vdd 0 ota2
voffsetp gain_sump gain_outp dc 0
voffsetn gain_outn gain_sumn dc 0
vgaincmc gaincmc 0 0.65
lgaincmc gaincmc xgain.cmc 1G

.control
set noaskquit
option numdgt=7

* networks: phase 1, phase 2, reset in phase 1, reset in phase 2
set names = ( pm1 pm2 pmr1 pmr2 )
set phase1s = ( 1 0 1 0 )
set phase2s = ( 0 1 0 1 )
set resets = ( 0 0 1 1 )
set failed = 0
set index = 1
while $index le 4
  alterparam phase1 = $phase1s[$index]
  alterparam phase2 = $phase2s[$index]
  alterparam reset = $resets[$index]
  reset
  alter vinjectp acmag = 0
  alter vinjectn acmag = 0
  alter iinjectp acmag = 0
  alter iinjectn acmag = 0

  * CMFB steady state, (outp + outn)/2 - cmc = vcm - vbn
  set low = 0.2
  set high = 1.2
  set step = 0
  while $step lt 24
    let middle = ($low + $high)/2
    alter vcmchold dc = middle
    alter vgaincmc dc = middle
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
  alter vgaincmc dc = middle
  op
  let outcm_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
  echo "cm_$names[$index]_mv = $&outcm_mv"
  destroy

  * voltage injection, then current injection
  alter vinjectp acmag = 0.5
  alter vinjectn acmag = 0.5
  ac dec 40 1k 10G
  let forward = v(gatep) - v(gaten)
  let tv = -(v(netp) - v(netn))/forward
  let again = -(v(outp) - v(outn))/forward
  set voltageplot = $curplot
  alter vinjectp acmag = 0
  alter vinjectn acmag = 0
  alter iinjectp acmag = 0.5
  alter iinjectn acmag = 0.5
  ac dec 40 1k 10G
  let inet = i(vinjectp) - i(vinjectn)
  let ti = inet/(1 - inet)
  let loop = ({$voltageplot}.tv*ti - 1)/({$voltageplot}.tv + ti + 2)
  let loopdb = db(loop)
  let loopphase = 180/pi*cph(loop)
  meas ac crossover when loopdb=0 fall=1
  if length(crossover) gt 0
    meas ac crossphase find loopphase at=crossover
    let margin = 180 + crossphase
    let crossover_mhz = crossover/1e6
    set pm_$names[$index] = $&margin
    echo "crossover_$names[$index]_mhz = $&crossover_mhz"
  else
    set failed = 1
  end
  destroy $voltageplot
  destroy
  let next = $index + 1
  set index = $&next
end

* The gain copy's CMFB level by its own bisection, because under mismatch it differs from
* the loop copy's by enough to push the copy's outputs out of saturation.
alter voffsetp dc = 0
alter voffsetn dc = 0
set low = 0.2
set high = 1.2
set step = 0
while $step lt 24
  let middle = ($low + $high)/2
  alter vgaincmc dc = middle
  op
  let excess = (v(gain_outp) + v(gain_outn))/2 - v(xgain.cmc) - v(vcm) + v(xgain.vbn)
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
alter vgaincmc dc = middle

* DC gain over +-0.3 V single-ended, from secants 0.1 V differential apart
set gainmin = 1e9
set point = 0
while $point lt 13
  let offset = (0.1*$point - 0.6)/2
  alter voffsetp dc = offset
  alter voffsetn dc = offset
  op
  let outputd = v(gain_outp) - v(gain_outn)
  let inputd = v(gain_sump) - v(gain_sumn)
  if $point gt 0
    let gain = -(outputd - $lastout)/(inputd - $lastin)
    if gain lt $gainmin
      set gainmin = $&gain
    end
    if $point = 6
      set gainlow = $&gain
    end
    if $point = 7
      set gainhigh = $&gain
    end
  end
  set lastout = $&outputd
  set lastin = $&inputd
  destroy
  let next = $point + 1
  set point = $&next
end
let gain_db = db(($gainlow + $gainhigh)/2)
let gain_min_db = db($gainmin)
echo "gain_db = $&gain_db"
echo "gain_min_db = $&gain_min_db"

if $failed = 0
  let pm1 = $pm_pm1
  let pm2 = $pm_pm2
  let pmr = $pm_pmr1
  if $pm_pmr2 lt pmr
    let pmr = $pm_pmr2
  end
  let pm = pm1
  if pm2 lt pm
    let pm = pm2
  end
  if pmr lt pm
    let pm = pmr
  end
  echo "pm_deg = $&pm"
  echo "pm1_deg = $&pm1"
  echo "pm2_deg = $&pm2"
  echo "pmr_deg = $&pmr"
end
.endc

.end
