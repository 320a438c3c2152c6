# nuthatch-sdm datasheet

nuthatch-sdm is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for a voice band of 300 Hz to 3.4 kHz. It samples at 500 kHz (oversampling ratio
73.5) and delivers a bitstream for a decimation filter on the SoC. Full scale is ±0.8 V
differential. The macro is built on SKY130 1.8 V devices and works from 1.62 V to 1.98 V and
from -40 C to 85 C. It needs a 500 kHz clock, three references and a 10 uA bias current.

The first integrator uses Signal Adaptive Control (SAC). Feedback that the next cycle would
cancel is deferred, and a third DAC unit in the second stage makes up for it, so the bitstream
is that of a conventional loop while the first integrator takes about half the RMS step. A
five-bit trim on pins cancels the second harmonic that a mismatched third unit would leave.

Every figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted layout of the second integrator.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | |
| vinp, vinn | in | vcm ± 0.4 V at full scale | Differential input |
| vrefp, vrefn, vcm | in | 1.3 V, 0.5 V, 0.9 V | References; vrefp - vrefn is full scale |
| ibias | in | 10 uA into the pin | Bias current |
| clk | in | 500 kHz, 50 % | Sampling clock |
| rst | in | high active | Clears both integrators and the debt register |
| trim4 .. trim0 | in | static | Trim word, trim4 the sign (1 negative), trim3 .. trim0 the magnitude m |
| sac_en | in | static | High enables SAC |
| bit | out | rail to rail | Bitstream, 1 is +full scale |
| lclk | out | rail to rail | Logic clock, rising at the start of phase 1 |

en1, en3 and sgn3 run between the analog core (nuthatch_sdm) and the synthesised SAC logic
(rtl/sac_ctrl.sv) inside the macro.

## Timing

| Event, from the rising clk edge at tt | Time |
|---|---|
| Phase 1 and lclk high | 47 ns to 1001 ns |
| Comparator strobe, bit valid | phase 1 fall, 1.1 ns at tt and 1.8 ns at ss_cold |
| en1, en3, sgn3 valid | within 5 ns of lclk's rise and en1 within 5 ns of bit; the routed logic meets both with 2.25 ns to spare at the slow corner with a 5 % derate |
| Phase 2 high | 1047 ns to 2000 ns |
| Non-overlap, least over the corners | 24.8 ns |

bit should be taken by the decimation filter on the rising edge of lclk, when it has been
steady for about 1 us. The trim word and sac_en are static. sac_en may be changed while
converting: the loop settles within 8 cycles (logic bench, model).

## Summary of rows

Each row is judged at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot
(1.98 V, 85 C, low R and C), and the mismatch rows over eight fixed-seed samples at tt, unless
the place column says otherwise. The worst figure is from the CI run recorded in
runs/ci-2026-12-25-39a8d20.md (`bash .ci/run`, signoff run signoff/nuthatch.toml and
signoff/integ2.toml). In that run the rows marked missed failed. Their wrong decisions were bits
that the solver flipped in one step across the strobe fall, which the present forced time points
mend on those decks (doc/notes/comparator-precharge-flip.md), and the start-up run
at ff_hot overran its time-out under a start-up window of forced time points that was then
taken out. No whole CI run has been made on the present decks yet. "Extracted" means
the second integrator (ota2, sc2) was simulated from its drawn layout and the rest from
schematics with estimated wire loads.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Bitstream mean error, DC at half scale | ≤ 0.04 | 0.015625 | tt | extracted |
| The same over mismatch | ≤ 0.04 | 0.015625 | tt sample 2 | extracted |
| Transfer error over -0.85, -0.25, +0.25, +0.85 of full scale | ≤ 0.04 | 0.009375 | tt | extracted |
| Start-up from the supply ramp | ≤ 32 cycles | 7, ff_hot not run to its end (time-out) | ss_cold | extracted |
| Supply power | ≤ 350 uW | 137.226 uW | tt | extracted |
| In-band input noise, estimate from .noise and kT/C | ≤ 40 uV | 28.464 uV | ff_hot | schematic |
| OTA1 phase margin, phase 1, phase 2 and reset | ≥ 60 deg | 74.4754 deg | ff_hot | schematic |
| OTA2 phase margin, phase 1, phase 2 and reset | ≥ 60 deg | 85.4591 deg | ff_hot | extracted |
| CMFB1 error half a period after a 100 mV step | ≤ 1 mV | 0.141942 mV | tt | schematic |
| CMFB2 error half a period after a 100 mV step | ≤ 1 mV | 0.00490693 mV | ff_hot | extracted |
| SNDR at -3 dBFS and 1 kHz after trim, 8 seeds | ≥ 68 dB | 69.891 dB | ff_hot | model |
| The same over mismatch | ≥ 68 dB | 69.475 dB | tt sample 3 | model |
| SNDR with SAC off against SAC on | ≤ 1 dB | 0.166 dB | ss_cold | model |
| Trim search from the sweep's best, ±2 % imbalance | ≤ 1 step | 0 | tt | model |
| HD2 at the searched word | ≤ -75 dBc | -104.38 dBc | tt | model |
| HD2 before trim (printed) |  | -79.22 dBc | ff_hot | model |
| Model against transistors, RMS first-integrator step | ≤ 10 % | 1.213 % | ss_cold | model, extracted |
| Dynamic range (stretch) | ≥ 80 dB | 80.548 dB | ff_hot | model |
| SAC's cut of the RMS first-integrator step (stretch) | ≥ 50 % | 48.09 %, missed | ss_cold | model |
| SAC logic testbench failures | 0 | 0 | tt | logic |
| Unknown outputs after reset | 0 | 0 | tt | logic |
| Setup slack, slow corner, 5 % derate | ≥ 0 ns | 2.253 ns | tt | routed logic |
| Hold slack, fast corner, 5 % derate | ≥ 0 ns | 0.243 ns | tt | routed logic |
| Routing violations | 0 | 0 | tt | routed logic |

The project's own rows on blocks and modes:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Loop step error against the loop equations | ≤ 0.5 % | 0.0304 % | ff_hot | extracted |
| The same after start-up | ≤ 0.5 % | 0.0276 %, ff_hot not run to its end | tt | extracted |
| The same over mismatch | ≤ 0.5 % | 2.201 % (missed) | tt sample 4 | extracted |
| The same on the power bench's -3 dBFS tone | ≤ 0.5 % | 0.0262 % | tt | extracted |
| Second-integrator step against the loop equations, agreement tone | ≤ 0.5 % | 0.0319 % | ff_hot | model, extracted |
| Recovery after 16 cycles at 1.5 of full scale | ≤ 32 cycles | 20 | tt | extracted |
| Decisions against u2 or not held, dcmean | 0 | 0 | tt | extracted |
| The same over mismatch | 0 | 1 (missed) | tt sample 4 | extracted |
| The same after the overload | 0 | 0 | tt | extracted |
| The same over the transfer levels | 0 | 2 (missed) | tt | extracted |
| The same from start-up | 0 | 0, ff_hot not run to its end | tt, ss_cold | extracted |
| The same on the power tone | 0 | 0 | tt | extracted |
| The same on the agreement tone | 0 | 0 | tt | extracted |
| OTA1 DC gain over ±0.41 V | ≥ 75 dB | 77.9205 dB | ff_hot | schematic |
| OTA1 tail margin | ≥ 0 mV | 154.104 mV | ss_cold | schematic |
| OTA1 common-mode loop margin, phase 1, phase 2 and reset | ≥ 60 deg | 65.5907 deg | ff_hot | schematic |
| OTA2 common-mode loop margin, phase 1, phase 2 and reset | ≥ 60 deg | 75.7708 deg | ss_cold | extracted |
| OTA2 DC gain over ±0.3 V | ≥ 50 dB | 62.2038 dB | ss_cold | extracted |
| CMFB1 jump | 90 to 110 mV | 90.714 mV | ff_hot | schematic |
| CMFB2 jump | 90 to 110 mV | 99.7796 mV | ss_cold | extracted |
| OTA2 output common mode from vcm | ≤ 30 mV | 5.4516 mV | ff_hot | extracted |
| Trim step, least | ≥ 0.19 % | 0.248862 % | ff_hot | extracted |
| Trim step, largest | ≤ 0.31 % | 0.282056 % | ss_cold | extracted |
| Trim range, smaller end | ≥ 3.9 % | 3.9916 % | ff_hot | extracted |
| Trim bridge off vcm at the end of phase 1 after an end-code jump | ≤ 1 mV | 3.42376e-05 mV | ss_cold | extracted |
| Unit 3 imbalance at mid code over mismatch | ≤ 1.95 % | 0.0223434 % | tt sample 1 | extracted |
| Unit 3's signed weight against a1 a2 | ≤ 0.4 % | 0.0934 % | tt | extracted |
| The same over mismatch | ≤ 0.4 % | 0.1964 % | tt sample 4 | extracted |
| Largest SNDR difference, SAC on and off, -60 to -6 dBFS | ≤ 1 dB | 2.117 dB (missed) | ff_hot | model |
| Comparator delay | ≤ 10 ns | 1.838 ns | ss_cold | schematic |
| Comparator offset over mismatch | ≤ 10 mV | 4.76562 mV | tt sample 6 | schematic |
| Comparator decisions flipped before the next cycle | 0 | 0 | tt | schematic |
| Clock non-overlap | ≥ 15 ns | 24.739 ns | ff_hot | schematic |
| Delayed phase 2 after delayed phase 1 | ≥ 25 ns | 35.473 ns | ff_hot | schematic |
| SAC logic through d_cosim against the rule | 0 | 0 | tt | logic |
| OTA2 phase margin in the drawn second integrator alone (integ2) | ≥ 60 deg | 85.4591 deg | ff_hot | extracted |

## Crossings

Each block's shortest bench was also run at the crossings of supply, temperature and process
(crossings/crossings.toml, all at 1.62 V). The worst crossing of each row:

| Row | Limit | Worst crossing | Where | Run |
|---|---|---|---|---|
| OTA1 phase margin | ≥ 60 deg | 71.4 deg | fs_hot | runs/crossings-2026-12-23.txt, schematic, before OTA1's six-unit CMFB mirror |
| OTA1 DC gain over ±0.41 V | ≥ 75 dB | 68.6 dB, missed | fs_hot | the same; also 72.3 dB at ff_hot_low |
| OTA1 tail margin | ≥ 0 mV | 141 mV | fs_hot | the same |
| Clock non-overlap | ≥ 15 ns | 23.1 ns | sf_cold | runs/crossings-2026-12-23.txt, schematic |
| Delayed phase 2 after delayed phase 1 | ≥ 25 ns | 32.7 ns | sf_cold | the same |
| SAC logic against the rule | 0 | 0 | every crossing | the same |
| Comparator delay | ≤ 10 ns | 1.65 ns | ss_lowrc_cold | runs/crossings-2026-12-24.txt, schematic |
| Comparator decisions flipped | 0 | 0 | every crossing | the same |
| OTA2 phase margin | ≥ 60 deg | 84.9 deg | ss_lowrc_cold | runs/crossings-2026-12-24.txt, extracted |
| OTA2 DC gain over ±0.3 V | ≥ 50 dB | 61.3 dB | fs_cold | the same |
| CMFB2 error after the step | ≤ 1 mV | 0.009 mV | ss_hot | the same |
| CMFB2 jump | 90 to 110 mV | 99.5 mV | ss_lowrc_cold | the same |
| OTA2 output common mode from vcm | ≤ 30 mV | 4.70 mV | sf_cold | the same |
| Trim step, least | ≥ 0.19 % | 0.235 % | ff_hot_low | runs/crossings-trimcharge-2026-12-24.txt, extracted, present sc2 |
| Trim step, largest | ≤ 0.31 % | 0.3095 % | ss_hot | runs/crossings-2026-12-24.txt, extracted, before the bridge and gate-line change; 0.281 % at ff_hot_low on the present sc2 |
| Trim range, smaller end | ≥ 3.9 % | 3.98 % | fs_hot | runs/crossings-trimcharge-2026-12-24.txt, extracted, present sc2 |
| Trim bridge off vcm after an end-code jump | ≤ 1 mV | 1.6e-5 mV | fs_hot | the same |

The present sc2 was crossed only at fs_hot and ff_hot_low, the two crossings that were worst for
the trim bank before. OTA1's gain over its swing at fs_hot and ff_hot_low is listed in
signoff/pending, as are the crossings not yet run on the present OTA1 and on the cmloop bench.

## Signal to noise and distortion

The model's SNDR against input level at tt, with SAC on and off, is below. It peaks at
71.2 dB near -6 dBFS and reads 69.2 dB at -3 dBFS in this four-seed curve. A single-bit
second-order loop overloads early, and at 0 dBFS the SNDR has fallen to 37 dB. Between -51 and
-42 dBFS the curve dips 3 to 6 dB below a slope of one, where idle tones of the undithered loop
fall into the band. The plots come from `make model-curves` on 2026-12-24
(runs/model-curves-tt-2026-12-24.txt, drawn by nuthatch/curves.py), on the block figures of a
model bench run at tt made before unit 3's repair and OTA1's six-unit mirror; the rows' present
figures are in the tables above. The model's noise is the noise bench's in-band estimate from
.noise and kT/C, added as white noise at the input.

![SNDR against level](model-sndr-level.png)

The -3 dBFS spectrum of the model at tt (seed 1, same run) carries HD3 of -71.7 dBc, which is the
loop's own, and HD2 of -98.8 dBc after the trim search.

![Model spectrum](model-spectrum.png)

The transistor spectrum of `make tone` (runs/tone-tt-2026-12-24-2048.txt, schematic, before the
second integrator was drawn) reads 75.25 dB of SNDR at -3.01 dBFS over bins 2 to 13 (488 Hz to
3.17 kHz) of 2048 cycles, with HD2 of -77.15 dBc. Its floor is quantization alone, because
ngspice's devices make no noise in a transient. A rerun on the present circuit with the band of
bins 2 to 14 was stopped before it ended (runs/tone-tt-2026-12-25-2048.txt), so these figures
are not yet restated.

![Transistor spectrum](../runs/tone-tt-2026-12-24-2048.png)

## Trim

Unit 3 is active on a share 0.5 + |x|/2 of the cycles, so the part of its charge that does not
change sign with the debt shows as HD2. The trim bank adds (m + 1/2) x 0.25 % of unit 3's charge
on the P side for trim4 = 0 and on the N side for trim4 = 1. Its steps and range on the extracted
layout are the trim rows above and in the crossings table.

The production procedure is nuthatch/trim.py:

1. Apply a -3 dBFS tone at 1 kHz and take 2^20 bits for each reading. HD2 is the level of the
   second harmonic in dBc, through a Hann window.
2. Read HD2 with the word for +0.5 steps (00000) and for -0.5 steps (10000). The lower one
   gives the sign.
3. On that side, bisect the magnitude m from 0 to 15 by comparing HD2 at m and m + 1, reusing
   every reading. The search takes at most 10 readings.
4. Hold the word on the trim pins.

With a 2 % imbalance added to unit 3 in the model, the search's distance from the exhaustive
sweep's best word and HD2 at the searched word are the rows trim_code_error and trim_hd2 above.
The curve below is the sweep at tt with +2 % (runs/model-curves-tt-2026-12-24.txt).

![HD2 against trim level](model-hd2-trim.png)

## SAC on and off

| Figure | SAC on | SAC off | Source |
|---|---|---|---|
| SNDR at -3 dBFS, 8-seed mean, tt | 69.93 dB | 69.99 dB | model bench, CI run of 39a8d20 |
| RMS first-integrator step, -3 dBFS 1 kHz, tt | 0.112 of full scale | 0.216 | the same |
| RMS first-integrator step, -3 dBFS 3.9 kHz, tt | 0.114 | 0.216 (feedback on every cycle, same bits) | transistors, extracted second integrator (agree bench, the same run) |
| Peak first-integrator output, -3 dBFS, tt | 0.95 of full scale | | model bench, the same run |

SAC halves the first integrator's RMS step but raises its peak, since the first integrator also
holds the debt. At -3 dBFS SNDR with SAC off stays within 1 dB of SAC on at every corner and over
the mismatch samples (model_sac_off). Over -60 to -6 dBFS the two differ by more than 1 dB: SAC
reads up to 2.12 dB better near -51 dBFS and up to 1.49 dB worse at -57 to -60 dBFS
(model_sac_levels, open in signoff/pending, doc/notes/sac-level-sweep-unit3.md).

## Power

The power row reads 137.2 uW at tt (CI record). Per block at tt, while converting a -3 dBFS
1 kHz tone, cycles 8 to 63, with the second integrator extracted (`make power-blocks`,
runs/power-blocks-tt-2026-12-24.txt, before OTA1's six-unit CMFB mirror, which draws 10 uA
more from vdd, about 18 uW at 1.8 V):

| Block | Power |
|---|---|
| OTA1 | 69.6 uW |
| OTA2 | 25.5 uW |
| Clock generator | 5.2 uW |
| Second-integrator switches and trim drive | 1.0 uW |
| Comparator | 0.2 uW |
| First-integrator switches | 0.05 uW |
| Total of that run (power bench) | 119.9 uW |

The bias input (10 uA from the supply) and the references are counted in the total. The SAC
logic's cells are outside it. The routed sac_ctrl has 35 cells, two of them flip-flops,
switching once a cycle.

## Noise

The in-band input-referred noise is an estimate from .noise and kT/C, because ngspice's
devices are silent in transient (noise bench, CI run of 39a8d20; OTA1 from its held operating
point after the clocked run, the second integrator's capacitors from its schematic):

| Term, uV rms in band | tt | ss_cold | ff_hot |
|---|---|---|---|
| kT/C of Cs1 | 14.3 | 11.9 | 16.7 |
| kT/C of the second stage, shaped | 4.3 | 3.5 | 5.0 |
| OTA1 in band, flicker included | 5.5 | 4.5 | 6.0 |
| OTA1 wideband noise, sampled | 18.5 | 15.5 | 21.7 |
| Total | 24.4 | 20.4 | 28.5 |

The trim bank's own kT/C is not counted; it would add roughly 15 % to the second stage's term.

## Conditions of the figures

The whole-circuit testbenches drive each input through 1 kOhm, the references through 100 Ohm
from ideal sources, and the supply through 0.5 Ohm. The clock comes through a kit clock buffer
(sky130_fd_sc_hd__clkbuf_2) and 200 Ohm, and bit drives a kit inverter with 5 fF of wire. The
bias current is an ideal 10 uA source from the supply. A reference source with more than about
100 Ohm will take longer to settle the DAC charge and is not covered.

## Layout

The second integrator is drawn: ota2 (93.4 x 74.2 um) and sc2 with its DAC units and both trim
banks (265.5 x 170.1 um). It passes DRC and LVS, and the extracted netlist is what every
whole-circuit figure above simulates. The two sides of sc2 are not yet equal in their coupling to
the clock lines (open until the remaining blocks are drawn).

![sc2](layout-sc2.png)

![ota2](layout-ota2.png)

## Open items

These are listed in signoff/pending, which CI prints.

| Item | Best figure | Reason |
|---|---|---|
| Largest SNDR difference, SAC on and off, -60 to -6 dBFS, limit 1 dB | 1.49 dB at tt (model) | Near -51 dBFS SAC reads up to 2.12 dB better than the conventional loop, whose idle-tone dip SAC's bits avoid, and at -57 to -60 dBFS up to 1.49 dB worse. In the model only OTA1's finite gain moved it below 1 dB, at about 100 dB over the swing (doc/notes/sac-level-sweep-unit3.md, three recorded attempts). |
| SAC's cut of the RMS first-integrator step, stretch row of 50 % | 48.1 % (model) | The SAC rule defers and cancels only what it can, and its cut at -3 dBFS is 48 % with ideal blocks too. The row gates nothing. |
| OTA1 DC gain of 75 dB over its swing at the crossings fs_hot and ff_hot_low (1.62 V, 85 C) | 68.6 dB and 72.3 dB | The fast lvt PMOS loads and the second stage lose output resistance there. Seven sizings were recorded without reaching it (doc/notes/ota1-gain-fast-pmos-low-supply.md). The CI corners hold it. |
| Crossings of the present OTA1 and of the common-mode loops | not run | The ota1 crossings predate OTA1's six-unit CMFB mirror. |
| Transistor tone with the band of bins 2 to 14 | not restated | The rerun was stopped short of the five CPU hours it needed. |
| Symmetry of the drawn sc2 and ota2 | open | Comes with the drawing of the remaining blocks. |
| Two sets of eight noise seeds agreeing within 0.2 dB | 0.34 dB apart | A test of the 8-seed mean, kept as a listed miss. |
| CI time | 109 min and 737 min of CPU on 8 cores (CI run of 39a8d20) | Over the 30 minutes aimed at; a 2-core run has not been completed. See the README's CI section. |
