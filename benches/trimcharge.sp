trimcharge: even charge of unit 3 over the 32 trim codes, clocked second integrator
.include $ROOT/benches/trimcharge.inc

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
