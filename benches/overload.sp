overload: whole modulator driven to 1.5 of full scale for 16 cycles, then held at half scale
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/sac_logic.inc
.include $ROOT/benches/supply.inc
.include $ROOT/benches/chip.inc

* input: +0.6 V differential about vcm through cycle 16, then +0.4 V
* The step falls in phase 2 of cycle 16, after that cycle has sampled, so cycle 17 is the first
* at half scale.
vinp_source vinp_s 0 pwl(0 1.5 33.5u 1.5 33.52u 1.1)
rinp vinp_s vinp 1k
vinn_source vinn_s 0 pwl(0 0.3 33.5u 0.3 33.52u 0.7)
rinn vinn_s vinn 1k

* reset through cycle 0 and the first quarter of cycle 1
vreset reset_s 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
rreset reset_s rst 1k

.tran 50n 115u

.include $ROOT/benches/samples.inc
.end
