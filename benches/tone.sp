tone: whole modulator converting a -3 dBFS tone for a 2048-cycle spectrum
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/sac_logic.inc
.include $ROOT/benches/supply.inc
.include $ROOT/benches/chip.inc

* 1220.703125 Hz is bin 5 of 2048 cycles at 500 kHz, an odd bin, so the record holds whole
* periods and the tone's harmonics fall on bins of their own
vinp_source vinp_s 0 sin(0.9 0.2828 1220.703125 4u)
rinp vinp_s vinp 1k
vinn_source vinn_s 0 sin(0.9 -0.2828 1220.703125 4u)
rinn vinn_s vinn 1k

vreset reset_s 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
rreset reset_s rst 1k

* reset cycle, 32 settling cycles, 2048 cycles of record, and one more for the last state
.tran 50n 4166u

.include $ROOT/benches/samples.inc
.end
