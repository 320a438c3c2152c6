dcmean: whole modulator with a DC input at half full scale
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/sac_logic.inc
.include $ROOT/benches/supply.inc
.include $ROOT/benches/chip.inc

* input: +0.4 V differential about vcm, through the preamplifier's output resistance
vinp_source vinp_s 0 1.1
rinp vinp_s vinp 1k
vinn_source vinn_s 0 0.7
rinn vinn_s vinn 1k

* reset through cycle 0 and the first quarter of cycle 1
vreset reset_s 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
rreset reset_s rst 1k

.tran 50n 324u

.include $ROOT/benches/samples.inc
.end
