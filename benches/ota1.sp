ota1: loop gain in both phases and reset, DC gain over the swing, tail margin
.include $ROOT/circuits/sc1.spice
.include $ROOT/circuits/ota1.spice
.include $ROOT/circuits/sc2.spice

* supply, references and bias
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
vrefp_source vrefp_s 0 1.3
rrefp vrefp_s vrefp 100
vrefn_source vrefn_s 0 0.5
rrefn vrefn_s vrefn 100
vcm_source vcm_s 0 0.9
rcm vcm_s vcm 100
ibias_source vdd ibias 10u

* input at vcm through the preamplifier's output resistance
vinp_source vinp_s 0 0.9
rinp vinp_s vinp 1k
vinn_source vinn_s 0 0.9
rinn vinn_s vinn 1k

* static phase levels, set for each configuration below
vp1 p1_s 0 0
rp1 p1_s p1 200
vp1b p1b_s 0 0
rp1b p1b_s p1b 200
vp1d p1d_s 0 0
rp1d p1d_s p1d 200
vp1db p1db_s 0 0
rp1db p1db_s p1db 200
vp2 p2_s 0 0
rp2 p2_s p2 200
vp2b p2b_s 0 0
rp2b p2b_s p2b 200
vp2d p2d_s 0 0
rp2d p2d_s p2d 200
vp2db p2db_s 0 0
rp2db p2db_s p2db 200
vreset reset_s 0 0
rreset reset_s rst 1k

* first-stage DAC active with bit = 1
vbit bit_s 0 {vdd}
rbit bit_s bit 1k
vbitb bitb_s 0 0
rbitb bitb_s bitb 1k
ven1 en1_s 0 {vdd}
ren1 en1_s en1 1k

* first integrator, opened at the OTA inputs
* Each side has a series voltage source and a shunt current source for the two
* injections of the loop gain, driven in antiphase on the two sides. The series
* sources hold the outputs 2 mV apart, because the operating point of an exactly
* balanced circuit often converges to a false state.
xsc1 vinp vinn vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en1 rst
+ sump sumn u1p u1n vdd 0 sc1
vinjp injp sump dc -1m ac 1
vprobep injp inp 0
iinjp 0 injp dc 0 ac 0
vinjn injn sumn dc 1m ac 1 180
vproben injn inn 0
iinjn 0 injn dc 0 ac 0 180
xota1 inp inn u1p u1n vcm ibias ibias2 p1 p1b p2 p2b vdd 0 ota1

* second integrator as the load
* Its summing nodes and outputs are held at vcm through the reset switch and 100 kOhm, in place
* of the second OTA, whose bias diode stays as the load of ibias2. In phase 1 the outputs see
* Cs2 and its switches, and in phase 2 the switches alone.
vtrim trim_s 0 0
rtrim4 trim_s trim4 1k
rtrim3 trim_s trim3 1k
rtrim2 trim_s trim2 1k
rtrim1 trim_s trim1 1k
rtrim0 trim_s trim0 1k
ren3 trim_s en3 1k
rsgn3 trim_s sgn3 1k
vreset2 reset2_s 0 {vdd}
rreset2 reset2_s rst2 1k
xsc2 u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3
+ trim4 trim3 trim2 trim1 trim0 rst2 sum2p sum2n u2p u2n vdd 0 sc2
rhold2p u2p vcm 100k
rhold2n u2n vcm 100k
xmbias2 ibias2 ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
cwu1p u1p 0 20f
cwu1n u1n 0 20f
cwibias2 ibias2 0 20f

* operating point of the charge-held nodes
* The integrating capacitors and the CMFB sense capacitors hold their nodes by charge
* alone. The inductors give them the DC level that the switched network settles to and
* are open circuits from 1 kHz up. The controlled sources only sense. The CMFB level is
* taken from a copy of the bias diode, because a servo on ibias itself can latch through
* the refresh switches with ctrl below ground.
ibias_copy_source vdd ibias_copy 10u
xmbias_copy ibias_copy ibias_copy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
lholdp sump u1p 1e9
lholdn sumn u1n 1e9
ecm1a cm1a 0 u1p vcm 0.5
ecm1b cm1b cm1a u1n vcm 0.5
ecm1c cm1 cm1b ibias_copy 0 1
lcm1 cm1 xota1.ctrl 1e9

* start the operating point near the working state, since the loop also has a latched one
.nodeset v(sump)=0.9 v(sumn)=0.9 v(inp)=0.9 v(inn)=0.9 v(u1p)=0.9 v(u1n)=0.9
.nodeset v(xota1.tail)=0.3 v(xota1.ctrl)=0.7 v(xota1.o1p)={vdd-0.6} v(xota1.o1n)={vdd-0.6}

.csparam supply={vdd}

.control
set noaskquit
option reltol=1e-5 abstol=1e-15 vntol=1e-9

* loop gain, Tian's two injections
* configurations: phase 1, phase 2, reset in phase 1, reset in phase 2
setplot const
let high = supply
let pm_all = vector(4)
let crossover_all = vector(4)
let index = 0
while index < 4
  let phase1 = 0
  let reset = 0
  if index eq 0 | index eq 2
    let phase1 = high
  end
  if index ge 2
    let reset = high
  end
  let phase2 = high - phase1
  alter vp1 dc = $&phase1
  alter vp1d dc = $&phase1
  let level = high - phase1
  alter vp1b dc = $&level
  alter vp1db dc = $&level
  alter vp2 dc = $&phase2
  alter vp2d dc = $&phase2
  let level = high - phase2
  alter vp2b dc = $&level
  alter vp2db dc = $&level
  alter vreset dc = $&reset

  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 1
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  ac dec 40 1k 1g
  set voltage_plot = $curplot
  let tv = -(v(sump) - v(sumn))/(v(inp) - v(inn))

  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  ac dec 40 1k 1g
  let ti = (i(vinjp) - i(vinjn))/(i(vprobep) - i(vproben))
  let tvc = {$voltage_plot}.tv
  let loop = (tvc*ti - 1)/(tvc + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover when loop_mag=1 fall=1
  if length(crossover) gt 0
    meas ac phase_at find loop_phase at=crossover
    let pm_all[index] = 180 + phase_at
    let crossover_all[index] = crossover
  else
    let pm_all[index] = -999
  end
  destroy $voltage_plot
  let index = index + 1
end

let pm1_deg = pm_all[0]
let pm2_deg = pm_all[1]
let pmr_deg = pm_all[2]
if pm_all[3] lt pmr_deg
  let pmr_deg = pm_all[3]
end
let pm_deg = pm1_deg
if pm2_deg lt pm_deg
  let pm_deg = pm2_deg
end
if pmr_deg lt pm_deg
  let pm_deg = pmr_deg
end
if pm_all[0] gt -999 & pm_all[1] gt -999 & pm_all[2] gt -999 & pm_all[3] gt -999
  echo "pm1_deg = $&pm1_deg"
  echo "pm2_deg = $&pm2_deg"
  echo "pmr_deg = $&pmr_deg"
  echo "pm_deg = $&pm_deg"
  let crossover2_mhz = crossover_all[1]*1e-6
  echo "crossover2_mhz = $&crossover2_mhz"
end

* DC gain over the swing, phase 1
* The series sources move the outputs to vcm + s and vcm - s with the OTA inputs
* held at vcm. At 1 mHz the inductors close the loop at unity gain, so the loop gain
* there is the OTA's DC differential gain.
alter vp1 dc = $&high
alter vp1d dc = $&high
alter vp1b dc = 0
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2d dc = 0
alter vp2b dc = $&high
alter vp2db dc = $&high
alter vreset dc = 0
set gain_low = 999
set margin_low = 999
set visited = 0
set swings = ( -0.41 -0.328 -0.246 -0.164 -0.082 0.001 0.082 0.164 0.246 0.328 0.41 )
set swing_count = 11
foreach swing $swings
  let s = $swing
  let minus_s = -s
  alter vinjp dc = $&minus_s
  alter vinjn dc = $swing
  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 1
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  ac lin 1 1m 1m
  set voltage_plot = $curplot
  let tv = -(v(sump) - v(sumn))/(v(inp) - v(inn))
  let margin = @m.xota1.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xota1.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_current = @m.xota1.xmtail.msky130_fd_pr__nfet_01v8[id]
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  ac lin 1 1m 1m
  set current_plot = $curplot
  let ti = (i(vinjp) - i(vinjn))/(i(vprobep) - i(vproben))
  let tvc = {$voltage_plot}.tv
  let loop = (tvc*ti - 1)/(tvc + ti + 2)
  let gain = db(loop)
  let margin = {$voltage_plot}.margin
  echo "swing $swing V: gain $&gain dB, tail margin $&margin V"
  if gain lt $gain_low
    set gain_low = "$&gain"
  end
  if margin lt $margin_low
    set margin_low = "$&margin"
  end
  if $swing eq 0.001
    set gain_mid = "$&gain"
    let tail_ua = 1e6*{$voltage_plot}.tail_current
    set tail_mid = "$&tail_ua"
  end
  let visited = $visited + 1
  set visited = "$&visited"
  destroy $voltage_plot $current_plot
end
* print only when the whole swing was visited
if $visited eq $swing_count
  echo "tail_ua = $tail_mid"
  echo "gain_db = $gain_mid"
  echo "gain_min_db = $gain_low"
  let tail_margin_mv = 1000*$margin_low
  echo "tail_margin_mv = $&tail_margin_mv"
end
.endc

.end
