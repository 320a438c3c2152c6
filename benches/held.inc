* Clocked run of the modulator's two integrators, then each phase held in turn
*
* The clock runs nine 2 us cycles from t = 0 with reset through cycle 0, as in the
* modulator, and stops in phase 1 at 17.5 us. The held configurations follow, each settled
* for at least 0.5 us before its injections and with 1.2 us for each response:
*
*   phase 1          from 17.5 us, injections at 18.0 and 19.2 us
*   phase 2          from 20.4 us, injections at 21.4 and 22.6 us
*   reset, phase 2   from 23.8 us, injections at 24.8 and 26.0 us
*   reset, phase 1   from 27.2 us, injections at 28.2 and 29.4 us
*   phase 1          from 30.6 us, for the gain sweep from 31.0 us
*
* The phase changes of the held part keep the order of the clock generator's edges: the
* old phase and its delayed copy fall first, the strobe follows phase 2, the new phase rises
* 30 ns later and its delayed copy 5 ns after it.

* supply, references and bias
.include $ROOT/benches/supply.inc

* clock phases through kit buffers, 2 us cycle, starting in phase 1
* Each line is the clock's pulse train plus a step source that holds the later phases.
vp1 p1_c 0 pulse({vdd} 0 470n 1n 1n 1039n 2u 9)
vp1hold p1_s p1_c pwl(0 0 20.4u 0 20.401u {-vdd} 27.24u {-vdd} 27.241u 0)
vp1d p1d_c 0 pulse({vdd} 0 480n 1n 1n 1034n 2u 9)
vp1dhold p1d_s p1d_c pwl(0 0 20.41u 0 20.411u {-vdd} 27.245u {-vdd} 27.246u 0)
vp2 p2_c 0 pulse(0 {vdd} 500n 1n 1n 969n 2u 9)
vp2hold p2_s p2_c pwl(0 0 20.43u 0 20.431u {vdd} 27.2u {vdd} 27.201u 0)
vp2d p2d_c 0 pulse(0 {vdd} 505n 1n 1n 974n 2u 9)
vp2dhold p2d_s p2d_c pwl(0 0 20.435u 0 20.436u {vdd} 27.21u {vdd} 27.211u 0)
vstrobe strobe_c 0 pulse(0 {vdd} 472n 1n 1n 1017n 2u 9)
vstrobehold strobe_s strobe_c pwl(0 0 20.402u 0 20.403u {vdd} 27.22u {vdd} 27.221u 0)
rp1 p1_s p1_in 200
rp1d p1d_s p1d_in 200
rp2 p2_s p2_in 200
rp2d p2d_s p2d_in 200
rstrobe strobe_s strobe_in 200
xbp1 p1_in 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbp1b p1_in 0 0 vdd vdd p1b sky130_fd_sc_hd__inv_2
xbp1d p1d_in 0 0 vdd vdd p1d sky130_fd_sc_hd__buf_2
xbp1db p1d_in 0 0 vdd vdd p1db sky130_fd_sc_hd__inv_2
xbp2 p2_in 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbp2b p2_in 0 0 vdd vdd p2b sky130_fd_sc_hd__inv_2
xbp2d p2d_in 0 0 vdd vdd p2d sky130_fd_sc_hd__buf_2
xbp2db p2d_in 0 0 vdd vdd p2db sky130_fd_sc_hd__inv_2
xbstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__clkbuf_2

* reset through cycle 0, and in the two held reset configurations
vreset rst_s 0 pwl(0 {vdd} 1.6u {vdd} 1.61u 0 23.8u 0 23.81u {vdd} 30.6u {vdd} 30.61u 0)
rreset rst_s rst_in 200
xbreset rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* wire estimates of the modulator
cwp1 p1 0 40f
cwp1b p1b 0 40f
cwp1d p1d 0 40f
cwp1db p1db 0 40f
cwp2 p2 0 40f
cwp2b p2b 0 40f
cwp2d p2d 0 40f
cwp2db p2db 0 40f
cwstrobe strobe 0 10f
cwu1p u1p 0 20f
cwu1n u1n 0 20f
cwu2p u2p 0 15f
cwu2n u2n 0 15f
cwbit bit 0 40f
cwbitb bitb 0 40f
cwibias2 ibias2 0 20f
