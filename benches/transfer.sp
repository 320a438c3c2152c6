transfer: whole modulator at four DC inputs, each after its own reset
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/sac_logic.inc
.include $ROOT/benches/supply.inc
.include $ROOT/benches/chip.inc

* inputs -0.85, -0.25, +0.25 and +0.85 of full scale, 324 us each, stepped during reset
vinp_source vinp_s 0 pwl(0 0.56 323.99u 0.56 324.01u 0.80 647.99u 0.80 648.01u 1.00 971.99u 1.00 972.01u 1.24)
rinp vinp_s vinp 1k
vinn_source vinn_s 0 pwl(0 1.24 323.99u 1.24 324.01u 1.00 647.99u 1.00 648.01u 0.80 971.99u 0.80 972.01u 0.56)
rinn vinn_s vinn 1k

* reset through cycle 0 and the first quarter of cycle 1 of each segment
vreset reset_s 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0
+ 323.99u 0 324u {vdd} 326.5u {vdd} 326.502u 0
+ 647.99u 0 648u {vdd} 650.5u {vdd} 650.502u 0
+ 971.99u 0 972u {vdd} 974.5u {vdd} 974.502u 0)
rreset reset_s rst 1k

.tran 50n 1296u

.include $ROOT/benches/samples.inc
.end
