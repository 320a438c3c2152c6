trimcharge: even charge of unit 3 over the 32 trim codes and the bridge reset, clocked second integrator
.include $ROOT/benches/integrator2.inc

* One transient of 42 transfers, one a cycle, with e = v and the sign alternating so that u2
* stays near the levels of a single pair. The code for transfer k is set 0.4 us into the phase 1
* before it. The first pair only settles the circuit after the operating point. The codes
* -15.5, -0.5, +0.5 and +15.5 then take both signs in turn, which gives their even charge
* directly and the signed charge for the codes between them. Transfers 38 and 39 jump from one
* end code to the other and back, and the last two have en3 low.
vbit bit_s 0 pulse({vdd} 0 2.48u 1n 1n 1.999u 4u)
vsign sign_s 0 pulse({vdd} 0 1.5u 1n 1n 1.999u 4u)
venable enable_s 0 pwl(0 {vdd} 79.5u {vdd} 79.501u 0)

* trim pins over the transfers
vtrim4 trim4_s 0 pwl(0 {vdd} 39.6u {vdd} 39.601u 0 75.6u 0 75.601u {vdd} 77.6u {vdd} 77.601u 0)
vtrim3 trim3_s 0 pwl(0 {vdd} 21.6u {vdd} 21.601u 0 57.6u 0 57.601u {vdd})
vtrim2 trim2_s 0 pwl(0 {vdd} 13.6u {vdd} 13.601u 0 21.6u 0 21.601u {vdd} 29.6u {vdd} 29.601u 0
+ 49.6u 0 49.601u {vdd} 57.6u {vdd} 57.601u 0 65.6u 0 65.601u {vdd})
vtrim1 trim1_s 0 pwl(0 {vdd} 9.6u {vdd} 9.601u 0 13.6u 0 13.601u {vdd} 17.6u {vdd} 17.601u 0
+ 21.6u 0 21.601u {vdd} 25.6u {vdd} 25.601u 0 29.6u 0 29.601u {vdd} 33.6u {vdd} 33.601u 0 45.6u
+ 0 45.601u {vdd} 49.6u {vdd} 49.601u 0 53.6u 0 53.601u {vdd} 57.6u {vdd} 57.601u 0 61.6u 0
+ 61.601u {vdd} 65.6u {vdd} 65.601u 0 69.6u 0 69.601u {vdd})
vtrim0 trim0_s 0 pwl(0 {vdd} 7.6u {vdd} 7.601u 0 9.6u 0 9.601u {vdd} 11.6u {vdd} 11.601u 0
+ 13.6u 0 13.601u {vdd} 15.6u {vdd} 15.601u 0 17.6u 0 17.601u {vdd} 19.6u {vdd} 19.601u 0 21.6u
+ 0 21.601u {vdd} 23.6u {vdd} 23.601u 0 25.6u 0 25.601u {vdd} 27.6u {vdd} 27.601u 0 29.6u 0
+ 29.601u {vdd} 31.6u {vdd} 31.601u 0 33.6u 0 33.601u {vdd} 35.6u {vdd} 35.601u 0 43.6u 0
+ 43.601u {vdd} 45.6u {vdd} 45.601u 0 47.6u 0 47.601u {vdd} 49.6u {vdd} 49.601u 0 51.6u 0
+ 51.601u {vdd} 53.6u {vdd} 53.601u 0 55.6u 0 55.601u {vdd} 57.6u {vdd} 57.601u 0 59.6u 0
+ 59.601u {vdd} 61.6u {vdd} 61.601u 0 63.6u 0 63.601u {vdd} 65.6u {vdd} 65.601u 0 67.6u 0
+ 67.601u {vdd} 69.6u {vdd} 69.601u 0 71.6u 0 71.601u {vdd})

.control
set noaskquit
option numdgt=7
* Each step is read from single transfers, so a transfer must come out right to about 10 uV of
* u2. At reltol=1e-4 single transfers at ff_hot were off by up to 77 uV.
option reltol=2e-5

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

save v(outp) v(outn) v(vcm)
save v(xsc2.xtrimp.bridge1) v(xsc2.xtrimp.bridge2) v(xsc2.xtrimp.bridge3)
save v(xsc2.xtrimn.bridge1) v(xsc2.xtrimn.bridge2) v(xsc2.xtrimn.bridge3)
tran 1n 84.5u 0 20n
let finish = time[length(time) - 1]
set failed = 0
if finish lt 84.49e-6
  set failed = 1
end

if $failed = 0
  * u2 read at the end of each phase 1, and the step of each transfer
  let u2 = v(outp) - v(outn)
  let readings = vector(43)
  set index = 0
  while $index le 42
    let window = (time gt (0.42e-6 + 2e-6*$index))*(time lt (0.46e-6 + 2e-6*$index))
    let readings[$index] = mean(u2*window)/mean(window)
    let next = $index + 1
    set index = $&next
  end
  let moves = readings[1,42] - readings[0,41]

  * signed and even charge of the pairs, en3 low last
  compose firsts values 2 18 20 36 40
  let signed_pairs = vector(5)
  let even_pairs = vector(5)
  set index = 0
  while $index lt 5
    let first = firsts[$index]
    let signed_pairs[$index] = (moves[first] - moves[first + 1])/2
    let even_pairs[$index] = (moves[first] + moves[first + 1])/2
    let next = $index + 1
    set index = $&next
  end
  let signed_ref = signed_pairs[4]
  let even_ref = even_pairs[4]

  * Between the pairs the signed charge is taken as linear in k, and a transfer's even charge
  * is its step less its sign times the signed charge. Code i (-15.5 + i) is transfer i + 3
  * below zero and i + 5 above.
  let percents = vector(32)
  set index = 0
  while $index lt 32
    let k = $index + 3 + 2*($index gt 16)
    if k lt 19
      let signed = signed_pairs[0] + (signed_pairs[1] - signed_pairs[0])*(k - 2.5)/16
    else
      let signed = signed_pairs[2] + (signed_pairs[3] - signed_pairs[2])*(k - 20.5)/16
    end
    let even = moves[k] - (1 - 2*(k - 2*floor(k/2)))*signed
    let pair = ($index = 0) + 2*($index = 15) + 3*($index = 16) + 4*($index = 31)
    if pair gt 0
      let signed = signed_pairs[pair - 1]
      let even = even_pairs[pair - 1]
    end
    let percents[$index] = 100*(even - even_ref)/(signed - signed_ref)
    let next = $index + 1
    set index = $&next
  end

  * even charge in % of the signed charge, codes -15.5 to +15.5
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
  let unit3_mv = 1e3*(signed_pairs[2] - signed_ref)

  * every bridge net at the end of phase 1, after each jump and after the transfer that follows it
  let bridgep1 = v(xsc2.xtrimp.bridge1) - v(vcm)
  let bridgep2 = v(xsc2.xtrimp.bridge2) - v(vcm)
  let bridgep3 = v(xsc2.xtrimp.bridge3) - v(vcm)
  let bridgen1 = v(xsc2.xtrimn.bridge1) - v(vcm)
  let bridgen2 = v(xsc2.xtrimn.bridge2) - v(vcm)
  let bridgen3 = v(xsc2.xtrimn.bridge3) - v(vcm)
  let bridge_reset_mv = 0
  foreach net bridgep1 bridgep2 bridgep3 bridgen1 bridgen2 bridgen3
    foreach moment 76.46e-6 78.46e-6 80.46e-6
      let window = (time gt ($moment - 40e-9))*(time lt $moment)
      let level = abs(mean($net*window)/mean(window))
      if level gt bridge_reset_mv
        let bridge_reset_mv = level
      end
    end
  end
  let bridge_reset_mv = 1e3*bridge_reset_mv

  print percents
  echo "step_min_pct = $&step_min_pct"
  echo "step_max_pct = $&step_max_pct"
  echo "range_low_pct = $&range_low_pct"
  echo "range_high_pct = $&range_high_pct"
  echo "range_min_pct = $&range_min_pct"
  echo "imbalance_pct = $&imbalance_pct"
  echo "imbalance_abs_pct = $&imbalance_abs_pct"
  echo "unit3_mv = $&unit3_mv"
  echo "bridge_reset_mv = $&bridge_reset_mv"
end
.endc

.end
