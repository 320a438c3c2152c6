cmfb2: output common-mode step on the clocked second integrator, against a copy without the step

.include $ROOT/circuits/sc2.spice
.include $ROOT/circuits/ota2.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/benches/supply.inc

* on-chip supply decoupling
cdecouple vdd 0 100p

* ota1's bias receiver, 5 uA from each copy's ibias2
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbiasa ibias2a ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbiasb ibias2b ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clock phases through kit buffers, 2 us cycle
* The run starts 500 ns into phase 1, so that the operating point has the CMFB's refresh
* capacitors across its sense capacitors, as in steady state.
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

* feedback bits alternate every cycle, changing just after the strobe; unit 3 idle
vbit bit_s 0 pulse(0 {vdd} 480n 1n 1n 1999n 4u)
rbit bit_s bit_in 200
xbbit bit_in 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2
xbbitb bit_in 0 0 vdd vdd bitb sky130_fd_sc_hd__inv_2
ren3 0 en3 1k
rsgn3 0 sgn3 1k

* reset until the first full phase 1, trim at +1/2 step
vreset rst_s 0 pwl(0 {vdd} 1.6u {vdd} 1.61u 0)
rreset rst_s rst 200
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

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

* copy a, stepped
xsc2a u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3
+ trim4 trim3 trim2 trim1 trim0 rst suma_p suma_n outa_p outa_n vdd 0 sc2
xota2a suma_p suma_n outa_p outa_n vcm ibias2a p1 p1b p2 p2b vdd 0 ota2
xcomparea outa_p outa_n strobe decisiona decisiona_b vdd 0 comparator
cwouta_p outa_p 0 15f
cwouta_n outa_n 0 15f

* copy b, unstepped
xsc2b u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3
+ trim4 trim3 trim2 trim1 trim0 rst sumb_p sumb_n outb_p outb_n vdd 0 sc2
xota2b sumb_p sumb_n outb_p outb_n vcm ibias2b p1 p1b p2 p2b vdd 0 ota2
xcompareb outb_p outb_n strobe decisionb decisionb_b vdd 0 comparator
cwoutb_p outb_p 0 15f
cwoutb_n outb_n 0 15f

* common-mode step 200 ns into the fourth phase 2, through equal MIM capacitors
* The outputs' common-mode load moves by about 20 % over the corners, more than the jump's
* window allows, so a first run finds the jump a 1 V step makes and the step is scaled to 100 mV.
vstep step_s 0 pwl(0 0 8.7u 0 8.71u 1)
rstep step_s step 200
xcstepp step outa_p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcstepn step outa_n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
vquiet quiet_s 0 0
rquiet quiet_s quiet 200
xcquietp quiet outb_p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcquietn quiet outb_n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* operating point of the CMFB
* cmc has no DC path. For the operating point it is held through 1 kH at the value that
* the switched-capacitor CMFB settles to, found by bisection below. Over the few cycles of
* the run the inductor is open, and a larger one makes the time step collapse.
vcmchold cmchold 0 0.65
lcmchold_a cmchold xota2a.cmc 1k
lcmchold_b cmchold xota2b.cmc 1k

.control
set noaskquit
option numdgt=7

* Tight tolerance, because the two copies are compared to well under 1 mV.
option reltol=1e-4

* CMFB steady state, (outp + outn)/2 - cmc = vcm - vbn
set low = 0.2
set high = 1.2
set step = 0
while $step lt 24
  let middle = ($low + $high)/2
  alter vcmchold dc = middle
  op
  let excess = (v(outa_p) + v(outa_n))/2 - v(xota2a.cmc) - v(vcm) + v(xota2a.vbn)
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

save v(outa_p) v(outa_n) v(outb_p) v(outb_n)

* step size
* A step that needs more than 2 V couples through less than the real load, and gives no figure.
* The trial step comes two cycles early, 200 ns into the phase 2 that has the same bit, because
* the coupling is that of the same switch state, and the trial run is 4 us shorter.
alter @vstep[pwl] = [ 0 0 4.7u 0 4.71u 1 ]
tran 0.5n 4.8u 0 2n
let cmdiff = 1e3*((v(outa_p) + v(outa_n)) - (v(outb_p) + v(outb_n)))/2
meas tran unit_jump max cmdiff from=4.7u to=4.8u
let step_v = 100/unit_jump
set step_v = $&step_v
destroy all
if $step_v gt 2 | $step_v lt 0
  echo "cmfb2: a 1 V step moves the outputs by under 50 mV, no figures"
  quit 1
end
echo "step_v = $step_v"
alter @vstep[pwl] = [ 0 0 8.7u 0 8.71u $step_v ]

tran 0.5n 9.9u 0 2n
let cmdiff = 1e3*((v(outa_p) + v(outa_n)) - (v(outb_p) + v(outb_n)))/2
let cma = (v(outa_p) + v(outa_n))/2
meas tran jump_peak max cmdiff from=8.7u to=8.8u
meas tran settle_raw find cmdiff at=9.7u
meas tran cm_before find cma at=8.69u
let finish = time[length(time) - 1]
if finish gt 9.8e-6 & length(jump_peak) gt 0 & length(settle_raw) gt 0
  let jump_mv = jump_peak
  let settle_mv = abs(settle_raw)*100/jump_mv
  let cm_offset_mv = 1e3*(cm_before - 0.9)
  let cm_offset_abs_mv = abs(cm_offset_mv)
  echo "jump_mv = $&jump_mv"
  echo "settle_mv = $&settle_mv"
  echo "cm_offset_mv = $&cm_offset_mv"
  echo "cm_offset_abs_mv = $&cm_offset_abs_mv"
end
.endc

.end
