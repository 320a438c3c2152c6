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

* forced time points
* ngspice can step over the strobe's fall and the latch's settling in one step of several
* nanoseconds, and then some decisions land flipped in the SR latch. The corners of this source
* force a time point every 0.5 ns from 10 ns to 70 ns of each cycle, a square wave written
* out as PWL corners and repeated every cycle (doc/notes/comparator-precharge-flip.md).
vsteps steps 0 pwl(0n 0 10n 1 10.5n 0 11n 1 11.5n 0 12n 1 12.5n 0 13n 1 13.5n 0 14n 1 14.5n 0 15n 1 15.5n 0 16n 1 16.5n 0 17n 1 17.5n 0 18n 1 18.5n 0 19n 1 19.5n 0 20n 1 20.5n 0 21n 1 21.5n 0 22n 1 22.5n 0 23n 1 23.5n 0 24n 1 24.5n 0 25n 1 25.5n 0 26n 1 26.5n 0 27n 1 27.5n 0 28n 1 28.5n 0 29n 1 29.5n 0 30n 1 30.5n 0 31n 1 31.5n 0 32n 1 32.5n 0 33n 1 33.5n 0 34n 1 34.5n 0 35n 1 35.5n 0 36n 1 36.5n 0 37n 1 37.5n 0 38n 1 38.5n 0 39n 1 39.5n 0 40n 1 40.5n 0 41n 1 41.5n 0 42n 1 42.5n 0 43n 1 43.5n 0 44n 1 44.5n 0 45n 1 45.5n 0 46n 1 46.5n 0 47n 1 47.5n 0 48n 1 48.5n 0 49n 1 49.5n 0 50n 1 50.5n 0 51n 1 51.5n 0 52n 1 52.5n 0 53n 1 53.5n 0 54n 1 54.5n 0 55n 1 55.5n 0 56n 1 56.5n 0 57n 1 57.5n 0 58n 1 58.5n 0 59n 1 59.5n 0 60n 1 60.5n 0 61n 1 61.5n 0 62n 1 62.5n 0 63n 1 63.5n 0 64n 1 64.5n 0 65n 1 65.5n 0 66n 1 66.5n 0 67n 1 67.5n 0 68n 1 68.5n 0 69n 1 69.5n 0 70n 1 2000n 0) r=0
rsteps steps 0 1meg
