comparator: decision delay, hysteresis and 1 mV decisions

* supply and strobe
vsupply vdd 0 {vdd}
vstrobe strobe_src 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rstrobe strobe_src strobe 500

* differential input about vcm
* Each run rewrites these sources, changing the input while the comparator precharges.
vinp inp_src 0 pwl(0 0.9 1 0.9)
vinn inn_src 0 pwl(0 0.9 1 0.9)
rinp inp_src inp 2k
rinn inn_src inn 2k

* integrator output capacitance
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xdut inp inn strobe bit bitb vdd 0 comparator

* DAC switch gates of both integrators
xcbit bit 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcbitb bitb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
save v(strobe) v(bit) v(vdd)

* delay with 1 mV after a decision the other way
* Decisions at 1, 3 and 5 us take -20 mV, +1 mV and -1 mV.
alter @vinp[pwl] = [ 0 0.89 2.2u 0.89 2.21u 0.9005 4.2u 0.9005 4.21u 0.8995 ]
alter @vinn[pwl] = [ 0 0.91 2.2u 0.91 2.21u 0.8995 4.2u 0.8995 4.21u 0.9005 ]
tran 0.1n 6u 0 1n
let half = 0.5*v(vdd)[0]
meas tran rise_delay trig v(strobe) val=$&half rise=1 td=2.5u targ v(bit) val=$&half rise=1 td=2.5u
meas tran fall_delay trig v(strobe) val=$&half rise=1 td=4.5u targ v(bit) val=$&half fall=1 td=4.5u
meas tran bit_after_plus find v(bit) at=4.9u
meas tran bit_after_minus find v(bit) at=5.9u
if length(rise_delay) gt 0 & length(fall_delay) gt 0
  let delay = rise_delay
  if fall_delay gt delay
    let delay = fall_delay
  end
  let delay_ns = delay*1e9
  echo "delay_ns = $&delay_ns"
  if bit_after_plus gt half & bit_after_minus lt half
    echo "decides_ok = 1"
  end
end

* trip points by bisection
* Each trial makes one decision at -20 mV (or +20 mV) and then one at the trial input.
* The search state is kept in variables because every run opens a new plot.
set half = $&half
set direction = 0
while $direction < 2
  let value = 5m*(2*$direction - 1)
  set below = $&value
  let value = -value
  set above = $&value
  let value = 0.9 + 0.01*(2*$direction - 1)
  set pre_p = $&value
  let value = 1.8 - value
  set pre_n = $&value
  set step = 0
  while $step < 12
    let trial = ($below + $above)/2
    let test_p = 0.9 + trial/2
    let test_n = 0.9 - trial/2
    set trial = $&trial
    alter @vinp[pwl] = [ 0 $pre_p 2.2u $pre_p 2.21u $&test_p ]
    alter @vinn[pwl] = [ 0 $pre_n 2.2u $pre_n 2.21u $&test_n ]
    tran 0.1n 4u 0 1n
    meas tran bit_trial find v(bit) at=3.9u
    let flipped = bit_trial gt $half
    if $direction > 0
      let flipped = 1 - flipped
    end
    if flipped > 0
      set above = $trial
    else
      set below = $trial
    end
    destroy
    let value = $step + 1
    set step = $&value
  end
  let value = ($below + $above)/2
  set trip_$direction = $&value
  let value = $direction + 1
  set direction = $&value
end
let hysteresis_mv = ($trip_0 - $trip_1)*1e3
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
