transfer level: whole modulator at one DC input, one of the four decks of nuthatch.transferbench
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/sac_logic.inc
.include $ROOT/benches/supply.inc
.include $ROOT/benches/chip.inc

* input through the preamplifier's output resistance
vinp_source vinp_s 0 @INP@
rinp vinp_s vinp 1k
vinn_source vinn_s 0 @INN@
rinn vinn_s vinn 1k

* reset through cycle 0 and the first quarter of cycle 1
vreset reset_s 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
rreset reset_s rst 1k

.tran 50n 324u

.include $ROOT/benches/samples.inc
.end
