* Bench surroundings of the whole modulator
* Every whole-circuit deck includes this after the cells and supply.inc (or its own supply
* sources), and adds its own input and reset.

* sampling clock through a kit clock buffer, so that it has real edges
vclock clock_s 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclock clock_s clock_in 200
xclockbuffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* trim code on pins: +1/2 step
vtrim trim_low 0 0
rtrim4 trim_low trim4 1k
rtrim3 trim_low trim3 1k
rtrim2 trim_low trim2 1k
rtrim1 trim_low trim1 1k
rtrim0 trim_low trim0 1k

* SAC enabled
vsac sac_s 0 {vdd}
rsac sac_s sac_en 1k

* logic and modulator
xlogic lclk rst sac_en bit en1 en3 sgn3 vdd 0 sac_logic
xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk rst trim4 trim3 trim2 trim1 trim0 bit lclk en1 en3 sgn3 nuthatch_sdm

* the decimation filter's input on the bitstream
xfilterinput bit 0 0 vdd vdd bit_filter sky130_fd_sc_hd__inv_1
cfilterwire bit_filter 0 5f

* tolerances of the whole-circuit runs
* 10 uV and 100 pA are far below the 4 mV that a step error of 0.5 % of full scale means, and
* save a quarter of the run time.
.option vntol=1e-5 abstol=1e-10

* charge-held CMFB node
* The operating point leaves the CMFB node of ota1 anywhere between the rails, and near
* mid-rail it holds ota1 latched low in reset. From 0 V ota1 starts with its outputs high and
* the CMFB recovers in a few cycles.
.ic v(xdut.xota1.ctrl)=0
