startup: whole modulator from a supply ramp, with power-on reset
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/sac_logic.inc

* supply, references and bias come up together over 20 us
vsupply vdd_s 0 pwl(0 0 20u {vdd})
rsupply vdd_s vdd 0.5
vrefp_source vrefp_s 0 pwl(0 0 20u 1.3)
rrefp vrefp_s vrefp 100
vrefn_source vrefn_s 0 pwl(0 0 20u 0.5)
rrefn vrefn_s vrefn 100
vcm_source vcm_s 0 pwl(0 0 20u 0.9)
rcm vcm_s vcm 100
ibias_source vdd ibias pwl(0 0 20u 10u)

.include $ROOT/benches/chip.inc

* input at mid-scale, following vcm
vinp_source vinp_s 0 pwl(0 0 20u 0.9)
rinp vinp_s vinp 1k
vinn_source vinn_s 0 pwl(0 0 20u 0.9)
rinn vinn_s vinn 1k

* power-on reset follows the supply and is released a quarter cycle after the ramp
vreset reset_s 0 pwl(0 0 20u {vdd} 20.5u {vdd} 20.502u 0)
rreset reset_s rst 1k

.tran 50n 116u

.include $ROOT/benches/samples.inc
.end
