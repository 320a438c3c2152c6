sumload: capacitance at the second integrator's summing nodes in phase 2, for the model
* Run by python3 -m nuthatch.modelbench, trimbench and agreebench, which read sum_ff and ci2_ff.
.include $ROOT/circuits/sc2.spice
.include $ROOT/circuits/ota2.spice
.include $ROOT/benches/supply.inc

* ota1's bias receiver, 5 uA from ibias2
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbias2 ibias2 ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* phase 2 held, as in a transfer
vhigh high_s 0 {vdd}
rp1 0 p1 200
rp1d 0 p1d 200
rp1b high_s p1b 200
rp1db high_s p1db 200
rp2 high_s p2 200
rp2d high_s p2d 200
rp2b 0 p2b 200
rp2db 0 p2db 200
rreset 0 rst 200

* feedback sign and unit 3 active with the trim at +1/2 step
rbit high_s bit 200
ren3 high_s en3 200
rsgn3 high_s sgn3 200
rbitb 0 bitb 200
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* first integrator's outputs at vcm
ru1p vcm u1p 1k
ru1n vcm u1n 1k

* Both summing nodes are driven in antiphase and the outputs held at vcm, so the source
* currents give everything on the summing nodes and, at the outputs, Ci2 alone. OTA2's
* outputs go to their own holds, because its output current would otherwise read as Ci2.
vsump sump 0 dc 0.9 ac 0.5
vsumn sumn 0 dc 0.9 ac 0.5 180
voutp outp 0 dc 0.9
voutn outn 0 dc 0.9
votap otap 0 dc 0.9
votan otan 0 dc 0.9

xsc2 u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3
+ trim4 trim3 trim2 trim1 trim0 rst sump sumn outp outn vdd 0 sc2
xota2 sump sumn otap otan vcm ibias2 p1 p1b p2 p2b vdd 0 ota2

* cmc has no DC path in a static phase. It is held through 1 GH at the level that sends no
* common-mode current into the output holds, found by bisection below.
vcmchold cmchold 0 0.65
lcmchold cmchold xota2.cmc 1G

.control
set noaskquit
option numdgt=7

set low = 0.2
set high = 1.2
set step = 0
while $step lt 24
  let middle = ($low + $high)/2
  alter vcmchold dc = middle
  op
  * more bottom current pulls the outputs down, out of the holds
  let excess = i(votap) + i(votan)
  if excess lt 0
    set high = $&middle
  else
    set low = $&middle
  end
  destroy
  let next = $step + 1
  set step = $&next
end
let middle = ($low + $high)/2
if middle lt 0.21 | middle gt 1.19
  echo "sumload: the CMFB level did not bracket, no figures"
  quit 1
end
alter vcmchold dc = middle

ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let sum = -imag(i(vsump) - i(vsumn))/omega
let ci2 = imag(i(voutp) - i(voutn))/omega
let sum_ff = 1e15*sum
let ci2_ff = 1e15*ci2
echo "sum_ff = $&sum_ff"
echo "ci2_ff = $&ci2_ff"
.endc

.end
