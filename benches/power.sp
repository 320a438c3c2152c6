power: whole modulator converting a -3 dBFS 1 kHz tone
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/sac_logic.inc
.include $ROOT/benches/supply.inc
.include $ROOT/benches/chip.inc

* tone: 0.566 V peak differential
vinp_source vinp_s 0 sin(0.9 0.2828 1k)
rinp vinp_s vinp 1k
vinn_source vinn_s 0 sin(0.9 -0.2828 1k)
rinn vinn_s vinn 1k

vreset reset_s 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
rreset reset_s rst 1k

.save v(vdd_s) i(vsupply) i(vrefp_source) i(vrefn_source) i(vcm_source)
.save v(bit) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(vinp) v(vinn)
.tran 50n 128u

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
* Averages over cycles 8 to 63, after reset and start-up. Each source's own power counts, and
* a reference that sinks charge is counted as drawing it, since its buffer burns supply either way.
let supply = -v(vdd_s) * i(vsupply)
let refp = -1.3 * i(vrefp_source)
let refn = -0.5 * i(vrefn_source)
let cm = -0.9 * i(vcm_source)
meas tran supply_w avg supply from=16u to=128u
meas tran refp_w avg refp from=16u to=128u
meas tran refn_w avg refn from=16u to=128u
meas tran cm_w avg cm from=16u to=128u
let power_uw = 1e6*(abs(supply_w) + abs(refp_w) + abs(refn_w) + abs(cm_w))
echo "power_uw = $&power_uw"

* per-cycle table for the decision check
linearize v(bit) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(vinp) v(vinn)
let bit = v(bit)
let u1p = v(xdut.u1p)
let u1n = v(xdut.u1n)
let u2p = v(xdut.u2p)
let u2n = v(xdut.u2n)
let inp = v(vinp)
let inn = v(vinn)
wrdata samples.txt bit u1p u1n u2p u2n inp inn
.endc
.end
