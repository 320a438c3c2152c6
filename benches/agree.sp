agree: whole modulator on a -3 dBFS 3.9 kHz tone, for the model's agreement
* Run by python3 -m nuthatch.agreebench, which feeds the model the same sampled input.
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/sac_logic.inc
.include $ROOT/benches/supply.inc
.include $ROOT/benches/chip.inc

* about half a period of the tone, from the end of reset
vinp_source vinp_s 0 sin(0.9 0.2828 3906.25 2.5u)
rinp vinp_s vinp 1k
vinn_source vinn_s 0 sin(0.9 -0.2828 3906.25 2.5u)
rinn vinn_s vinn 1k

vreset reset_s 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
rreset reset_s rst 1k

.tran 50n 148u

.include $ROOT/benches/samples.inc
.end
