unitcharge: second-stage DAC charges and Cs2's transfer for the model, clocked second integrator
* Run by python3 -m nuthatch.modelbench and nuthatch.trimbench, which read the plus_ and minus_
* lines. Runs 0 to 3 hold the trim at -15.5, -0.5, +0.5 and +15.5 steps, run 4 has en3 low,
* and run 5 has en3 low with the first integrator's outputs 0.2 V apart.
.include $ROOT/benches/trimcharge.inc

* first integrator's outputs moved through their 1 kOhm holds
iu1p 0 u1p dc 0
iu1n u1n 0 dc 0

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

* u2 is read in phase 1, before the first transfer (e = +1, v = +1), between the two and after
* the second (e = -1, v = -1).
set run = 0
while $run lt 6
  if $run lt 4
    let code = -15.5*($run = 0) - 0.5*($run = 1) + 0.5*($run = 2) + 15.5*($run = 3)
    let magnitude = abs(code) - 0.5
    alter vtrim4 dc = vdd_level*(code lt 0)
    alter vtrim3 dc = vdd_level*floor(magnitude/8)
    alter vtrim2 dc = vdd_level*(floor(magnitude/4) - 2*floor(magnitude/8))
    alter vtrim1 dc = vdd_level*(floor(magnitude/2) - 2*floor(magnitude/4))
    alter vtrim0 dc = vdd_level*(magnitude - 2*floor(magnitude/2))
  else
    alter venable dc = 0
  end
  if $run = 5
    alter iu1p dc = 100u
    alter iu1n dc = 100u
  end
  tran 1n 4.5u 0 20n
  let finish = time[length(time) - 1]
  let u2 = v(outp) - v(outn)
  let u1 = v(u1p) - v(u1n)
  let window = (time gt 0.42u)*(time lt 0.46u)
  let before = mean(u2*window)/mean(window)
  let u1_held = mean(u1*window)/mean(window)
  let window = (time gt 2.42u)*(time lt 2.46u)
  let between = mean(u2*window)/mean(window)
  let window = (time gt 4.42u)*(time lt 4.46u)
  let after = mean(u2*window)/mean(window)
  let plus = between - before
  let minus = after - between
  if finish gt 4.49e-6
    echo "plus_$run = $&plus"
    echo "minus_$run = $&minus"
    echo "u1_$run = $&u1_held"
  end
  destroy
  let next = $run + 1
  set run = $&next
end
.endc

.end
