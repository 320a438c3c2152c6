noise_ota1: first OTA held in phase 2 of the clocked first integrator, noise referred at its input
* Run by python3 -m nuthatch.noisebench, which fills in the corner's header and the cells and
* runs the deck in two parts. The clocked run clocks the two integrators for nine cycles
* (see held.inc) and writes every node's level at 17.9 us, in phase 1 with the clock stopped.
* The held runs start from those levels (.ic) with the phases static in phase 2, as at the end
* of integration, and take their operating point as a 0.6 us transient from there (optran),
* since OTA1's CMFB holds its control node by charge alone and a DC operating point cannot.
* Such a transient starts the transistors' charges from zero, which moves charge onto the
* control node, so noisebench moves the control node's start until the held output common
* mode is the clocked one again. With reset in place of phase 2 the circuit latches low on
* the way (doc/notes/noise-held-operating-point.md). Of the noise across Cs1's top plates,
* noisebench keeps the share of OTA1's own devices, since the kT/C terms count the switches.
.include @HEADER@
.include @NETLIST@
.include $ROOT/benches/held.inc

* input at vcm, first-stage DAC idle so that u1 stays at vcm, unit 3 idle
vinp_source vinp_s 0 0.9
rinp vinp_s vinp 1k
vinn_source vinn_s 0 0.9
rinn vinn_s vinn 1k
vbit bit_s 0 pulse(0 {vdd} 480n 1n 1n 1999n 4u 5)
rbit bit_s bit_in 200
xbbit bit_in 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2
xbbitb bit_in 0 0 vdd vdd bitb sky130_fd_sc_hd__inv_2
ren1 0 en1 1k
ren3 0 en3 1k
rsgn3 0 sgn3 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* the two integrators as in the modulator, the noise source in series with OTA1's positive input
xsc1 vinp vinn vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en1 rst
+ sump sumn u1p u1n vdd 0 sc1
vnoise sump inp dc 0 ac 1
xota1 inp sumn u1p u1n vcm ibias ibias2 p1 p1b p2 p2b vdd 0 ota1
xsc2 u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3
+ trim4 trim3 trim2 trim1 trim0 rst sum2p sum2n u2p u2n vdd 0 sc2
xota2 sum2p sum2n u2p u2n vcm ibias2 p1 p1b p2 p2b vdd 0 ota2
xcompare u2p u2n strobe decision decisionb vdd 0 comparator
xcdecision decision 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdecisionb decisionb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.csparam supply={vdd}

*** clocked run
.control
set noaskquit
option klu
optran 0 0 0 1n 2u 0
tran 1n 17.9u 17.899u 50n
set filetype = ascii
write state.raw
let outcm = (v(u1p) + v(u1n))/2
let clocked_outcm = mean(outcm)
print clocked_outcm
.endc
.end

*** held run
.control
set noaskquit
option reltol=1e-4
let high = supply
set high = "$&high"
alter @vreset[pwl] = [ 0 0 1 0 ]
alter @vp1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp1d[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp2[pulse] = [ $high $high 0 1n 1n 1 2 ]
alter @vp2d[pulse] = [ $high $high 0 1n 1n 1 2 ]
alter @vstrobe[pulse] = [ $high $high 0 1n 1n 1 2 ]
optran 0 0 0 1n 0.6u 0
op
let outcm = (v(u1p) + v(u1n))/2
let outdiff = v(u1p) - v(u1n)
print outcm outdiff
@NOISE@
.endc
.end
