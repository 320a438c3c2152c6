noise_ota1: first OTA in unity feedback, noise referred at its own input
* Run by python3 -m nuthatch.noisebench, which fills in the corner's header and the cells.
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 {vdd}
vcm_source vcm_s 0 0.9
rcm vcm_s vcm 100
ibias_source vdd ibias 10u
vbias2 ibias2 0 1.0

* phase 2 held, as at the end of integration
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* unity feedback, the noise source in series with one input
vnoise outp sump dc 0 ac 1
vfeedback outn sumn 0
xota sump sumn outp outn vcm ibias ibias2 p1 p1b p2 p2b vdd 0 ota1

* loads: Cs1 at each summing node, Cs2 of the second integrator and wire at each output
xcsump sump 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsumn sumn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* The operating point cannot hold the switched-capacitor CMFB's charge, so a bench servo sets
* the DC of the CMFB node to its steady-state value, ibias + (output common mode - vcm). Through
* 1 GOhm it moves the common mode only, and the noise sum reads the difference.
bservo servo 0 v = v(ibias) + (v(outp) + v(outn)) / 2 - v(vcm)
rservo servo xota.ctrl 1e9

* Unity feedback also has an operating point with the input pair off and both outputs at vss.
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9

.control
op
let outcm = (v(outp) + v(outn)) / 2
let outdiff = v(outp) - v(outn)
print outcm outdiff
noise v(outp, outn) vnoise dec 20 1 10g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata ota1_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
