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
* In a long step ngspice can integrate the StrongARM's regeneration with the wrong sign, and a
* latched StrongARM or SR latch can land in its other state when a step of a few ns spans one of
* the clock edges, so a decision can go against a 40 mV input or flip before the logic reads it.
* The bench therefore forces time points from digital ticks whose bridges set a breakpoint at
* every edge, in windows that follow the clock phases at every corner:
*   every 0.1 ns from the clock's fall until 2.5 ns after the strobe rises (the decision)
*   every 0.25 ns from about 3 ns before the strobe falls until 1 ns after (the precharge's start)
*   every 2 ns from the clock's rise until 5 ns after the strobe falls (the precharge)
*   every 4 ns until 5 ns after p1d rises, and from the clock's fall until 5 ns after p2d
*   rises (the phase edges, lclk and the DAC switching)
* After each breakpoint ngspice cuts its step to a tenth and then at most doubles it, so a tick
* every T gives several time points per T, none more than about T/2 apart: at most 1 ns in the
* precharge window and 2.1 ns over the phase edges (doc/notes/forced-time-point-cost.md).
* Ticks start once the supply is up (doc/notes/comparator-regeneration-step.md).
vpace_arm pace_arm_s 0 pwl(0 0 100n 0 101n 1)
rpace_arm pace_arm_s 0 1meg
apace_arm [pace_arm_s] [pace_arm_time] pace_level
apace_supply [vdd] [pace_supply] pace_supply
apace_armed [pace_arm_time pace_supply] pace_arm pace_and
apace_clock_fall [clock_s] [pace_clock_high] pace_clock_fall
apace_clock_rise [clock_s] [pace_clock_started] pace_clock_rise
apace_strobe [xdut.strobe] [pace_strobe] pace_edge
apace_p1d [xdut.p1d] [pace_p1d] pace_edge
apace_p2d [xdut.p2d] [pace_p2d] pace_edge
.model pace_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model pace_supply adc_bridge in_low={0.95*vdd} in_high={0.95*vdd} rise_delay=1p fall_delay=1p
.model pace_clock_fall adc_bridge in_low={0.9*vdd} in_high={0.9*vdd} rise_delay=1p fall_delay=1p
.model pace_clock_rise adc_bridge in_low={0.1*vdd} in_high={0.1*vdd} rise_delay=1p fall_delay=1p
.model pace_edge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
apace_disarm pace_arm pace_disarm pace_inverter
apace_clock_low pace_clock_started pace_clock_low pace_inverter

* Each window also closes a fixed time after its clock edge, so that a phase which never comes
* (while the supply ramps, say) cannot leave the ticks running for the rest of the half cycle.
apace_fall_recent pace_clock_high pace_fall_recent pace_after20
apace_fall_stale pace_fall_recent pace_fall_stale pace_inverter
apace_rise_late40 pace_clock_started pace_rise_late40 pace_late40
apace_rise_fresh40 pace_rise_late40 pace_rise_fresh40 pace_inverter
apace_rise_late120 pace_clock_started pace_rise_late120 pace_late120
apace_rise_fresh120 pace_rise_late120 pace_rise_fresh120 pace_inverter
apace_fall_late120 pace_clock_low pace_fall_late120 pace_late120
apace_fall_fresh120 pace_fall_late120 pace_fall_fresh120 pace_inverter
.model pace_after20 d_buffer rise_delay=1p fall_delay=20n
.model pace_late40 d_buffer rise_delay=40n fall_delay=1p
.model pace_late120 d_buffer rise_delay=120n fall_delay=1p

* decision
apace_decided pace_strobe pace_decided pace_decided
apace_decision [pace_clock_high pace_decided pace_disarm pace_fall_stale] pace_decision pace_nor
apace_fine [pace_decision pace_fine] pace_fine pace_fine
apace_fine_out [pace_fine] [pace_fine_tick] pace_tick
rpace_fine pace_fine_tick 0 1meg
.model pace_decided d_buffer rise_delay=2.5n fall_delay=100n
.model pace_fine d_nand rise_delay=100p fall_delay=100p

* strobe fall
* A step of half a ns across the strobe fall let the NOR latch land in its other state with both
* of its inputs low (doc/notes/comparator-precharge-flip.md), so ticks every 0.25 ns run across
* that edge, from a few ns before it until 1 ns after it. The window opens, in the clock's high
* half, when the clock generator's slow RC node for the delayed phase 2 falls below 0.55 of the
* supply, about 2 ns before its sharpener trips and p2d, open1 and the strobe follow. A trigger
* on open1 itself came too late: one step could hold open1's rise and the whole strobe fall.
apace_slow2 [xdut.xclock.slowlate2] [pace_slow2_high] pace_slow_level
apace_slow2_low pace_slow2_high pace_slow2_low pace_inverter
apace_strobe_tail pace_strobe pace_strobe_tail pace_strobe_tail
apace_fall [pace_clock_high pace_slow2_low pace_strobe_tail pace_arm] pace_fall pace_and
apace_falling [pace_fall pace_falling] pace_falling pace_falling
apace_falling_out [pace_falling] [pace_falling_tick] pace_tick
rpace_falling pace_falling_tick 0 1meg
.model pace_slow_level adc_bridge in_low={0.55*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
.model pace_strobe_tail d_buffer rise_delay=1p fall_delay=1n
.model pace_falling d_nand rise_delay=250p fall_delay=250p

* precharge
apace_held pace_strobe pace_held pace_held
apace_precharge [pace_clock_started pace_held pace_arm pace_rise_fresh40] pace_precharge pace_and
apace_medium [pace_precharge pace_medium] pace_medium pace_medium
apace_medium_out [pace_medium] [pace_medium_tick] pace_tick
rpace_medium pace_medium_tick 0 1meg
.model pace_held d_buffer rise_delay=1p fall_delay=5n
.model pace_medium d_nand rise_delay=2n fall_delay=2n

* phase edges
apace_sampled pace_p1d pace_sampled pace_late
apace_integrated pace_p2d pace_integrated pace_late
apace_unsampled pace_sampled pace_unsampled pace_inverter
apace_unintegrated pace_integrated pace_unintegrated pace_inverter
apace_phase1 [pace_clock_started pace_unsampled pace_arm pace_rise_fresh120] pace_phase1 pace_and
apace_phase2 [pace_clock_low pace_unintegrated pace_arm pace_fall_fresh120] pace_phase2 pace_and
apace_edges [pace_phase1 pace_phase2] pace_edges pace_or
apace_coarse [pace_edges pace_coarse] pace_coarse pace_coarse
apace_coarse_out [pace_coarse] [pace_coarse_tick] pace_tick
rpace_coarse pace_coarse_tick 0 1meg
.model pace_late d_buffer rise_delay=5n fall_delay=1p
.model pace_coarse d_nand rise_delay=4n fall_delay=4n

.model pace_inverter d_inverter rise_delay=1p fall_delay=1p
.model pace_nor d_nor rise_delay=1p fall_delay=1p
.model pace_and d_and rise_delay=1p fall_delay=1p
.model pace_or d_or rise_delay=1p fall_delay=1p
.model pace_tick dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

* KLU is about 1.4 times faster than the default solver on these decks.
.option klu
