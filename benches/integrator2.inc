* Clocked second integrator with its comparator, for the unit 3 charge benches
.include $ROOT/circuits/sc2.spice
.include $ROOT/circuits/ota2.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/benches/supply.inc

.csparam vdd_level = {vdd}

* on-chip supply decoupling
cdecouple vdd 0 100p

* ota1's bias receiver, 5 uA from ibias2
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbias2 ibias2 ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clock phases through kit buffers, 2 us cycle, starting 500 ns into phase 1
vp1 p1_s 0 pulse({vdd} 0 470n 1n 1n 1039n 2u)
vp1d p1d_s 0 pulse({vdd} 0 480n 1n 1n 1034n 2u)
vp2 p2_s 0 pulse(0 {vdd} 500n 1n 1n 969n 2u)
vp2d p2d_s 0 pulse(0 {vdd} 505n 1n 1n 974n 2u)
vstrobe strobe_s 0 pulse(0 {vdd} 472n 1n 1n 1017n 2u)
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

* bit, sgn3 and en3, driven by each bench's own sources
rbit bit_s bit_in 200
rsign sign_s sign_in 200
renable enable_s enable_in 200
xbbit bit_in 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2
xbbitb bit_in 0 0 vdd vdd bitb sky130_fd_sc_hd__inv_2
xbsign sign_in 0 0 vdd vdd sgn3 sky130_fd_sc_hd__buf_2
xbenable enable_in 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_2

* reset released in the first phase 1
vreset rst_s 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
rreset rst_s rst 200

* trim pins, driven by each bench's own sources
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

* first integrator's outputs at vcm
ru1p vcm u1p 1k
ru1n vcm u1n 1k

* wiring of the phase lines as in the modulator
cwp1 p1 0 80f
cwp1b p1b 0 80f
cwp1d p1d 0 80f
cwp1db p1db 0 80f
cwp2 p2 0 80f
cwp2b p2b 0 80f
cwp2d p2d 0 80f
cwp2db p2db 0 80f
cwbit bit 0 80f
cwbitb bitb 0 80f

* second integrator and its comparator
xsc2 u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3
+ trim4 trim3 trim2 trim1 trim0 rst sump sumn outp outn vdd 0 sc2
xota2 sump sumn outp outn vcm ibias2 p1 p1b p2 p2b vdd 0 ota2
xcompare outp outn strobe decision decisionb vdd 0 comparator
cwoutp outp 0 15f
cwoutn outn 0 15f

* operating point of the CMFB
* cmc has no DC path. For the operating point it is held through 1 kH at the value that
* the switched-capacitor CMFB settles to, found by bisection below. Over the few cycles of
* the run the inductor is open, and a larger one makes the time step collapse.
vcmchold cmchold 0 0.65
lcmchold cmchold xota2.cmc 1k
