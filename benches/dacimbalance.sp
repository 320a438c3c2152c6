dacimbalance: even charge of unit 3 at the two half-step trim codes, clocked second integrator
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

* Unit 3's charge at e = +1 and e = -1 with the trim at -1/2 and +1/2 step, less that of a run
* with en3 low. The trim's half steps cancel in the mean, which leaves the imbalance.
set failed = 0
set pluses = ( )
set minuses = ( )
foreach run 15 16 32
  if $run = 32
    alter venable dc = 0
  else
    alter vtrim4 dc = vdd_level*($run lt 16)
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
end

if $failed = 0
  let signed_ref = ($pluses[3] - $minuses[3])/2
  let even_ref = ($pluses[3] + $minuses[3])/2
  let negative = 100*(($pluses[1] + $minuses[1])/2 - even_ref)/(($pluses[1] - $minuses[1])/2 - signed_ref)
  let positive = 100*(($pluses[2] + $minuses[2])/2 - even_ref)/(($pluses[2] - $minuses[2])/2 - signed_ref)
  let imbalance_pct = (negative + positive)/2
  let imbalance_abs_pct = abs(imbalance_pct)
  echo "imbalance_pct = $&imbalance_pct"
  echo "imbalance_abs_pct = $&imbalance_abs_pct"
end
.endc

.end
