tone: whole modulator converting a -3 dBFS tone for a 4096-cycle spectrum
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/sac_logic.inc
.include $ROOT/benches/supply.inc
.include $ROOT/benches/chip.inc

* 976.5625 Hz is bin 8 of 4096 cycles at 500 kHz, so the record holds whole periods
vinp_source vinp_s 0 sin(0.9 0.2828 976.5625 4u)
rinp vinp_s vinp 1k
vinn_source vinn_s 0 sin(0.9 -0.2828 976.5625 4u)
rinn vinn_s vinn 1k

vreset reset_s 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
rreset reset_s rst 1k

.tran 50n 8260u

.include $ROOT/benches/samples.inc
.end
