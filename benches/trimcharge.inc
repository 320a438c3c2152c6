* Two transfers at a fixed trim code, for the unitcharge and dacimbalance benches
.include $ROOT/benches/integrator2.inc

* two transfers, e = +1 with v = +1, then e = -1 with v = -1
* bit changes just after the strobe, sgn3 at the start of the cycle.
vbit bit_s 0 pwl(0 {vdd} 2.48u {vdd} 2.481u 0)
vsign sign_s 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
venable enable_s 0 {vdd}

* trim pins, rewritten for each code
vtrim4 trim4_s 0 0
vtrim3 trim3_s 0 0
vtrim2 trim2_s 0 0
vtrim1 trim1_s 0 0
vtrim0 trim0_s 0 0
