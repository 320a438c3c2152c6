* Steady supply, references and bias of the whole-circuit benches

* supply
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5

* references from the SoC's buffers
vrefp_source vrefp_s 0 1.3
rrefp vrefp_s vrefp 100
vrefn_source vrefn_s 0 0.5
rrefn vrefn_s vrefn 100
vcm_source vcm_s 0 0.9
rcm vcm_s vcm 100

* bias current from the SoC's reference, drawn from the supply
ibias_source vdd ibias 10u

