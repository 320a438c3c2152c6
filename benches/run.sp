run: whole modulator converting a -3 dBFS 3.9 kHz tone for 160 cycles
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/sac_logic.inc
.include $ROOT/benches/supply.inc
.include $ROOT/benches/chip.inc

* 3906.25 Hz is one period in 128 cycles, short enough to show a whole swing
vinp_source vinp_s 0 sin(0.9 0.2828 3906.25 2.5u)
rinp vinp_s vinp 1k
vinn_source vinn_s 0 sin(0.9 -0.2828 3906.25 2.5u)
rinn vinn_s vinn 1k

vreset reset_s 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
rreset reset_s rst 1k

.tran 50n 324u

.include $ROOT/benches/samples.inc
.end
