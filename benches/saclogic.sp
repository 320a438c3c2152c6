saclogic: SAC logic through d_cosim against the debt rule
.include $ROOT/benches/sac_logic.inc

* supply
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5

* logic clock as the clock generator makes it, rising 48 ns into each 2 us cycle
vlclk lclk_s 0 pulse(0 {vdd} 48n 1n 1n 951n 2u)
rlclk lclk_s lclk_in 200
xlclkbuffer lclk_in 0 0 vdd vdd lclk sky130_fd_sc_hd__buf_4

* decisions one nanosecond after each strobe, through the comparator's kind of driver
* Cycle 0 is held in reset, cycles 1 to 10 carry + - + - + + + + - -, sac_en is low for
* cycles 11 to 13, and rst is raised again in the middle of cycle 18.
vbit bit_s 0 pwl(0 0 3001n 0 3002n {vdd} 5001n {vdd} 5002n 0 7001n 0 7002n {vdd} 9001n {vdd}
+ 9002n 0 11001n 0 11002n {vdd} 19001n {vdd} 19002n 0 23001n 0 23002n {vdd} 25001n {vdd}
+ 25002n 0 27001n 0 27002n {vdd} 29001n {vdd} 29002n 0 33001n 0 33002n {vdd} 39001n {vdd}
+ 39002n 0 43001n 0 43002n {vdd})
rbit bit_s bit_in 200
xbitbuffer bit_in 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2
vsac sac_s 0 pwl(0 {vdd} 22500n {vdd} 22501n 0 28500n 0 28501n {vdd})
rsac sac_s sac_en 1k
vreset reset_s 0 pwl(0 {vdd} 2500n {vdd} 2501n 0 36500n 0 36501n {vdd} 38500n {vdd} 38501n 0)
rreset reset_s rst 1k

xdut lclk rst sac_en bit en1 en3 sgn3 vdd 0 sac_logic

* DAC gating of both integrators on the enables
xgate1a en1 vdd 0 0 vdd vdd gate1a sky130_fd_sc_hd__nand2_1
xgate1b en1 vdd 0 0 vdd vdd gate1b sky130_fd_sc_hd__nand2_1
xgate3a en3 vdd 0 0 vdd vdd gate3a sky130_fd_sc_hd__nand2_1
xgate3b en3 vdd 0 0 vdd vdd gate3b sky130_fd_sc_hd__nand2_1
xgates sgn3 vdd 0 0 vdd vdd gates sky130_fd_sc_hd__nand2_1
xwireen1 en1 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xwireen3 en3 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xwiresgn3 sgn3 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

.control
save v(lclk) v(bit) v(en1) v(en3) v(sgn3) v(vdd)
tran 0.2n 44u 0 2n

* stimulus of each cycle, as in the sources above
* rst and sac_en change half a microsecond into a cycle and hold into the next one, so
* the lclk edge of cycle k sees the levels of cycle k-1.
* compose reads "1 -1" as one difference, so the decisions are listed as 0 and 1
compose decisions values 0 1 0 1 0 1 1 1 1 0 0 1 0 1 0 0 1 1 1 0 0 1
let bits = 2*decisions - 1
compose sac values 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1 1 1 1 1 1 1 1
compose reset values 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0
let cycles = length(bits)
let half = 0.5*v(vdd)[0]

* checks
* en3 and sgn3 just after lclk, and all three outputs 5 ns after the decision and at
* the end of the cycle.
let failures = 0
let checks = 0
let worst_delay = 0
let debt = 0
let k = 0
while k lt cycles
  let start = k*2u

  * debt register at this cycle's lclk edge
  if k gt 0
    let before_reset = reset[k - 1]
    let before_sac = sac[k - 1]
    let before_bit = bits[k - 1]
  else
    let before_reset = 1
    let before_sac = 1
    let before_bit = 0
  end
  if (before_reset gt 0) | (before_sac lt 1)
    let debt = 0
  else
    if debt eq 0
      let debt = before_bit
    else
      if debt eq -before_bit
        let debt = 0
      end
    end
  end
  let want_en3 = (before_sac gt 0) & (debt ne 0)
  let want_sgn3 = (before_sac gt 0) & (debt eq 1)
  * Read 5 ns after the lclk edge, the enables' allowance. At 2 ns, ss_cold read the old
  * register through the input buffer, the bridges and the output buffer.
  let at_time = start + 53n
  meas tran got_en3 find v(en3) at=$&at_time
  meas tran got_sgn3 find v(sgn3) at=$&at_time
  let checks = checks + 2
  if (got_en3 gt half) ne want_en3
    let failures = failures + 1
    echo "cycle $&k: en3 wrong after lclk"
  end
  if (got_sgn3 gt half) ne want_sgn3
    let failures = failures + 1
    echo "cycle $&k: sgn3 wrong after lclk"
  end

  * levels after the decision
  if reset[k] gt 0
    let debt = 0
  end
  let en1_before = (sac[k] lt 1) | (debt eq before_bit)
  let want_en1 = (sac[k] lt 1) | (debt eq bits[k])
  let want_en3 = (sac[k] gt 0) & (debt ne 0)
  let want_sgn3 = (sac[k] gt 0) & (debt eq 1)
  let sample = vector(2)
  let sample[0] = start + 1006n
  let sample[1] = start + 1990n
  let point = 0
  while point lt 2
    let at_time = sample[point]
    meas tran got_en1 find v(en1) at=$&at_time
    meas tran got_en3 find v(en3) at=$&at_time
    meas tran got_sgn3 find v(sgn3) at=$&at_time
    let checks = checks + 3
    if (got_en1 gt half) ne want_en1
      let failures = failures + 1
      echo "cycle $&k: en1 wrong at $&at_time"
    end
    if (got_en3 gt half) ne want_en3
      let failures = failures + 1
      echo "cycle $&k: en3 wrong at $&at_time"
    end
    if (got_sgn3 gt half) ne want_sgn3
      let failures = failures + 1
      echo "cycle $&k: sgn3 wrong at $&at_time"
    end
    let point = point + 1
  end

  * en1 delay where the decision moves it
  if (k gt 1) & (en1_before ne want_en1)
    let bit_edge = -1
    let en1_edge = -1
    let after = start + 1000n
    meas tran bit_edge when v(bit)=$&half cross=1 td=$&after
    meas tran en1_edge when v(en1)=$&half cross=1 td=$&after
    if (bit_edge lt 0) | (en1_edge lt 0)
      let failures = failures + 1
      echo "cycle $&k: no en1 edge after the decision"
    else
      let delay = en1_edge - bit_edge
      if delay gt worst_delay
        let worst_delay = delay
      end
    end
  end
  let k = k + 1
end

let enable_delay_ns = worst_delay*1e9
echo "checks = $&checks"
echo "failures = $&failures"
echo "enable_delay_ns = $&enable_delay_ns"
.endc

.end
