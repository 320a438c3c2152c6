comparator: decision delay, hysteresis, offset and hold through the precharge
.include $ROOT/circuits/comparator.spice

* The regenerative decision near balance amplifies the solver's tolerance, and at the
* default reltol the bisection reads about 9 mV of hysteresis that is not in the circuit.
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

* supply
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5

* strobe through the clock generator's kind of driver
* It rises 1001 ns into each 2 us cycle and falls 18 ns into the next, as in the modulator.
vstrobe strobe_s 0 pulse(0 {vdd} 1001n 1n 1n 1016n 2u)
rstrobe strobe_s strobe_in 200
xstrobebuffer strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
cwstrobe strobe 0 10f

* differential input about vcm from the second OTA
* Each run rewrites these sources, changing the input while the comparator precharges.
vinp inp_s 0 pwl(0 0.9 1 0.9)
vinn inn_s 0 pwl(0 0.9 1 0.9)
rinp inp_s inp 1k
rinn inn_s inn 1k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xdut inp inn strobe bit bitb vdd 0 comparator

* loads: DAC gates of both integrators, the SAC logic's input buffer and the wiring
xgatep1 bit vdd 0 0 vdd vdd gatep1 sky130_fd_sc_hd__nand2_1
xgatep2 bit vdd 0 0 vdd vdd gatep2 sky130_fd_sc_hd__nand2_1
xgaten1 bitb vdd 0 0 vdd vdd gaten1 sky130_fd_sc_hd__nand2_1
xgaten2 bitb vdd 0 0 vdd vdd gaten2 sky130_fd_sc_hd__nand2_1
xlogicinput bit 0 0 vdd vdd bit_logic sky130_fd_sc_hd__buf_2
* 65 fF of wire here and 20 fF inside the block give about 100 fF a side with the gates
xwirebit bit 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xwirebitb bitb 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

.control
save v(strobe) v(bit) v(bitb) v(vdd)

* trip points by bisection
* Each trial makes one decision at -40 mV (or +40 mV) and then one at the trial input,
* searching +-20 mV in 8 steps to 0.16 mV, which the 10 mV offset budget does not need finer.
* The search state is kept in variables because every run opens a new plot.
set direction = 0
while $direction < 2
  let value = 20m*(2*$direction - 1)
  set below = $&value
  let value = -value
  set above = $&value
  let value = 0.9 + 0.02*(2*$direction - 1)
  set pre_p = $&value
  let value = 1.8 - value
  set pre_n = $&value
  set step = 0
  while $step < 8
    let trial = ($below + $above)/2
    let test_p = 0.9 + trial/2
    let test_n = 0.9 - trial/2
    set trial = $&trial
    alter @vinp[pwl] = [ 0 $pre_p 2.2u $pre_p 2.21u $&test_p ]
    alter @vinn[pwl] = [ 0 $pre_n 2.2u $pre_n 2.21u $&test_n ]
    tran 0.1n 4u 0 1n
    let half = 0.5*v(vdd)[0]
    meas tran bit_trial find v(bit) at=3.9u
    let flipped = bit_trial gt half
    if $direction > 0
      let flipped = 1 - flipped
    end
    if flipped > 0
      set above = $trial
    else
      set below = $trial
    end
    destroy all
    let value = $step + 1
    set step = $&value
  end
  let value = ($below + $above)/2
  set trip_$direction = $&value
  let value = $direction + 1
  set direction = $&value
end

* A trip point at the edge of the search means that the search did not bracket it.
let trips = vector(2)
let trips[0] = $trip_0
let trips[1] = $trip_1
if vecmax(abs(trips)) gt 19.9m
  echo "comparator: a trip point is outside +-20 mV, no figures"
  quit 1
end
let hysteresis_mv = (trips[0] - trips[1])*1e3
let offset_mv = (trips[0] + trips[1])/2*1e3
echo "hysteresis_mv = $&hysteresis_mv"
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"

* delay with 1 mV of overdrive past each trip point, after a decision the other way
* Decisions at 1, 3 and 5 us take -40 mV, 1 mV above the rising trip point and 1 mV
* below the falling one. A rising output counts as valid at 90% of the supply and a
* falling one at 10%.
let plus = trips[0] + 1m
let minus = trips[1] - 1m
let plus_p = 0.9 + plus/2
let plus_n = 0.9 - plus/2
let minus_p = 0.9 + minus/2
let minus_n = 0.9 - minus/2
alter @vinp[pwl] = [ 0 0.88 2.2u 0.88 2.21u $&plus_p 4.2u $&plus_p 4.21u $&minus_p ]
alter @vinn[pwl] = [ 0 0.92 2.2u 0.92 2.21u $&plus_n 4.2u $&plus_n 4.21u $&minus_n ]
tran 0.1n 6u 0 1n
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let strobe_plus = -1
let strobe_minus = -1
let bit_rise = -1
let bitb_fall = -1
let bit_fall = -1
let bitb_rise = -1
meas tran strobe_plus when v(strobe)=$&half rise=1 td=2.5u
meas tran strobe_minus when v(strobe)=$&half rise=1 td=4.5u
meas tran bit_rise when v(bit)=$&high rise=1 td=2.5u
meas tran bitb_fall when v(bitb)=$&low fall=1 td=2.5u
meas tran bit_fall when v(bit)=$&low fall=1 td=4.5u
meas tran bitb_rise when v(bitb)=$&high rise=1 td=4.5u
let edges = vector(6)
let edges[0] = strobe_plus
let edges[1] = strobe_minus
let edges[2] = bit_rise
let edges[3] = bitb_fall
let edges[4] = bit_fall
let edges[5] = bitb_rise
if vecmin(edges) lt 0
  echo "comparator: an output edge was not found, no delay figure"
  quit 1
end
let delays = vector(4)
let delays[0] = bit_rise - strobe_plus
let delays[1] = bitb_fall - strobe_plus
let delays[2] = bit_fall - strobe_minus
let delays[3] = bitb_rise - strobe_minus
let delay_ns = vecmax(delays)*1e9
echo "delay_ns = $&delay_ns"

* hold through the following precharge
* Decisions at 1, 10, 60, 200 and 400 mV, each size twice positive and twice negative
* after a -40 mV start, so that every sign follows both a like and an unlike decision.
* Each input is applied 300 ns into its cycle, after the previous decision has been
* checked, and held through its own decision and the next strobe fall.
* The inputs go in the constants plot so that the checks after the run can read them.
setplot const
let sizes = vector(5)
let sizes[0] = 1m
let sizes[1] = 10m
let sizes[2] = 60m
let sizes[3] = 200m
let sizes[4] = 400m
let inputs = vector(21)
let inputs[0] = -40m
let k = 0
while k < 5
  let inputs[4*k+1] = sizes[k]
  let inputs[4*k+2] = sizes[k]
  let inputs[4*k+3] = -sizes[k]
  let inputs[4*k+4] = -sizes[k]
  let k = k + 1
end
let wave_p = vector(84)
let wave_p[0] = 0
let wave_p[1] = 0.9 + inputs[0]/2
let k = 1
while k < 21
  let start = 2u*k + 300n
  let wave_p[4*k-2] = start
  let wave_p[4*k-1] = 0.9 + inputs[k-1]/2
  let wave_p[4*k] = start + 10n
  let wave_p[4*k+1] = 0.9 + inputs[k]/2
  let k = k + 1
end
let wave_p[82] = 44u
let wave_p[83] = 0.9 + inputs[20]/2
let wave_n = wave_p
let k = 0
while k < 42
  let wave_n[2*k+1] = 1.8 - wave_p[2*k+1]
  let k = k + 1
end
alter @vinp[pwl] = wave_p
alter @vinn[pwl] = wave_n
tran 0.1n 42.2u 0 1n

* The bit is read 10 ns after the strobe rises, the longest delay allowed, because a
* 1 mV decision at ss_cold is not valid 1 ns after the edge. A decision counts as
* flipped if bit or bitb crosses half the supply from then until 100 ns after the
* following strobe fall, which covers the logic clock 30 ns after that fall.
let half = 0.5*v(vdd)[0]
let hold_flips = 0
let missed = 0
let k = 1
while k < 21
  let rise = 2u*k + 1001n
  let fall = 2u*k + 2018n
  let first = (time ge (rise + 10n))*(time le (rise + 15n))
  let window = (time ge (rise + 10n))*(time le (fall + 100n))
  let bit_start = vecmax(v(bit)*first)
  let bit_low = vecmin(v(bit) + 10*(1 - window))
  let bit_high = vecmax(v(bit)*window)
  let bitb_low = vecmin(v(bitb) + 10*(1 - window))
  let bitb_high = vecmax(v(bitb)*window)
  let strobe_high = vecmax(v(strobe)*first)
  let strobe_low = vecmin(v(strobe) + 10*(1 - (time ge (fall + 1n))*(time le (fall + 100n))))
  if strobe_high lt 0.9*v(vdd)[0]
    let missed = missed + 1
  end
  if strobe_low gt 0.1*v(vdd)[0]
    let missed = missed + 1
  end
  if bit_start gt half
    let flipped = (bit_low lt half) + (bitb_high gt half)
    let wrong = inputs[k] lt -50m
  else
    let flipped = (bit_high gt half) + (bitb_low lt half)
    let wrong = inputs[k] gt 50m
  end
  let missed = missed + wrong
  if flipped gt 0
    let hold_flips = hold_flips + 1
  end
  let k = k + 1
end
if missed gt 0
  echo "comparator: a strobe edge or a decision of 60 mV or more is missing, no hold figure"
  quit 1
end
echo "hold_flips = $&hold_flips"
.endc

.end
