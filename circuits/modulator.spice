* nuthatch_sdm: second-order SAC delta-sigma modulator, top level
.include clockgen.spice
.include sc1.spice
.include ota1.spice
.include sc2.spice
.include ota2.spice
.include comparator.spice

.subckt nuthatch_sdm vdd vss vinp vinn vrefp vrefn vcm ibias clk rst
+ trim4 trim3 trim2 trim1 trim0 bit lclk en1 en3 sgn3

* clock phases
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db strobe lclk vdd vss clockgen

* first integrator
xsc1 vinp vinn vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en1 rst
+ sum1p sum1n u1p u1n vdd vss sc1
xota1 sum1p sum1n u1p u1n vcm ibias ibias2 p1 p1b p2 p2b vdd vss ota1

* second integrator
xsc2 u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3
+ trim4 trim3 trim2 trim1 trim0 rst sum2p sum2n u2p u2n vdd vss sc2
xota2 sum2p sum2n u2p u2n vcm ibias2 p1 p1b p2 p2b vdd vss ota2

* quantizer
xcompare u2p u2n strobe bit bitb vdd vss comparator

* wire estimates between blocks
* The phase lines run the length of both integrators, about 400 um of metal 2 each.
cwp1 p1 vss 40f
cwp1b p1b vss 40f
cwp1d p1d vss 40f
cwp1db p1db vss 40f
cwp2 p2 vss 40f
cwp2b p2b vss 40f
cwp2d p2d vss 40f
cwp2db p2db vss 40f
cwstrobe strobe vss 10f
cwu1p u1p vss 20f
cwu1n u1n vss 20f
cwu2p u2p vss 15f
cwu2n u2n vss 15f
cwbit bit vss 40f
cwbitb bitb vss 40f
cwibias2 ibias2 vss 20f
.ends
