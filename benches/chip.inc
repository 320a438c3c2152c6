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
* ngspice steps across the StrongARM's regeneration in one step of a few tenths of a ns when
* nothing else limits it, and a regenerative mode integrated with a step longer than about twice
* its time constant comes out with the wrong sign, so the latch can decide against a 40 mV input.
* Large steps over the strobe fall can also flip the held bit. The bench therefore forces time
* points from digital ticks whose bridge sets a breakpoint at every edge: every 0.1 ns from the
* clock's fall until 5 ns after the strobe rises, which covers the SR latch too, and every 2 ns
* from the clock's rise until 5 ns after p1d rises, which covers the precharge and the logic's
* update. The windows follow the clock phases at every corner
* (doc/notes/comparator-regeneration-step.md).
vpace_arm pace_arm_s 0 pwl(0 0 100n 0 101n 1)
rpace_arm pace_arm_s 0 1meg
apace_arm [pace_arm_s] [pace_arm] pace_level
apace_clock_fall [clock_s] [pace_clock_high] pace_clock_fall
apace_clock_rise [clock_s] [pace_clock_started] pace_clock_rise
apace_strobe [xdut.strobe] [pace_strobe] pace_strobe
apace_p1d [xdut.p1d] [pace_p1d] pace_strobe
.model pace_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model pace_clock_fall adc_bridge in_low={0.9*vdd} in_high={0.9*vdd} rise_delay=1p fall_delay=1p
.model pace_clock_rise adc_bridge in_low={0.1*vdd} in_high={0.1*vdd} rise_delay=1p fall_delay=1p
.model pace_strobe adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* decision window, fine ticks
apace_disarm pace_arm pace_disarm pace_inverter
apace_decided pace_strobe pace_decided pace_decided
apace_decision [pace_clock_high pace_decided pace_disarm] pace_decision pace_nor
apace_fine [pace_decision pace_fine] pace_fine pace_fine
apace_fine_out [pace_fine] [pace_fine_tick] pace_tick
rpace_fine pace_fine_tick 0 1meg
.model pace_decided d_buffer rise_delay=5n fall_delay=100n
.model pace_fine d_nand rise_delay=100p fall_delay=100p

* precharge window, coarse ticks
apace_sampled pace_p1d pace_sampled pace_sampled
apace_unsampled pace_sampled pace_unsampled pace_inverter
apace_precharge [pace_clock_started pace_unsampled pace_arm] pace_precharge pace_and
apace_coarse [pace_precharge pace_coarse] pace_coarse pace_coarse
apace_coarse_out [pace_coarse] [pace_coarse_tick] pace_tick
rpace_coarse pace_coarse_tick 0 1meg
.model pace_sampled d_buffer rise_delay=5n fall_delay=1p
.model pace_coarse d_nand rise_delay=2n fall_delay=2n

.model pace_inverter d_inverter rise_delay=1p fall_delay=1p
.model pace_nor d_nor rise_delay=1p fall_delay=1p
.model pace_and d_and rise_delay=1p fall_delay=1p
.model pace_tick dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

* KLU is about 1.4 times faster than the default solver on these decks.
.option klu
