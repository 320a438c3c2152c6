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

Each row holds at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V,
85 C, low R and C), and the mismatch rows over eight fixed-seed samples at tt, unless the
corner column says otherwise. The worst figure is from the CI run on commit b915ae4 of
2026-12-24 (`bash .ci/run`, signoff run signoff/nuthatch.toml). "Extracted" means the second
integrator (ota2, sc2) was simulated from its drawn layout and the rest from schematics with
estimated wire loads.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Bitstream mean error, DC at half scale | ≤ 0.04 | 0.0156 | every corner | extracted |
| The same over mismatch | ≤ 0.04 | 0.0156 | sample 4 | extracted |
| Transfer error over -0.85, -0.25, +0.25, +0.85 of full scale | ≤ 0.04 | 0.0063 | tt only | extracted |
| Start-up from the supply ramp | ≤ 32 cycles | 6 | tt, ff_hot | extracted |
| Supply power | ≤ 350 uW | 119.9 uW | tt only | extracted |
| In-band input noise, estimate from .noise and kT/C | ≤ 40 uV | 31.5 uV | ff_hot | schematic |
| OTA1 phase margin, phase 1, phase 2 and reset | ≥ 60 deg | 75.7 deg | ff_hot | schematic |
| OTA2 phase margin, phase 1, phase 2 and reset | ≥ 60 deg | 85.4 deg | ff_hot | extracted |
| CMFB1 error half a period after a 100 mV step | ≤ 1 mV | 0.179 mV | ff_hot | schematic |
| CMFB2 error half a period after a 100 mV step | ≤ 1 mV | 0.005 mV | ff_hot | extracted |
| SNDR at -3 dBFS and 1 kHz after trim, 8 seeds | ≥ 68 dB | 69.06 dB | ff_hot | model |
| The same over mismatch | ≥ 68 dB | 69.03 dB | sample 4 | model |
| SNDR with SAC off against SAC on | ≤ 1 dB | 0.64 dB | ff_hot | model |
| Trim search from the sweep's best, ±2 % imbalance | ≤ 1 step | 0 | every corner | model |
| HD2 at the searched word | ≤ -75 dBc | -99.6 dBc | ss_cold | model |
| HD2 before trim (printed) | | -79.1 dBc | ff_hot | model |
| Model against transistors, RMS first-integrator step | ≤ 10 % | 1.15 % | ff_hot | model, extracted |
| Dynamic range (stretch) | ≥ 80 dB | 80.2 dB | ff_hot | model |
| SAC's cut of the RMS first-integrator step (stretch) | ≥ 50 % | 48.09 %, missed | ss_cold | model |
| SAC logic testbench failures | 0 | 0 | one run | logic |
| Unknown outputs after reset | 0 | 0 | one run | logic |
| Setup slack, slow corner, 5 % derate | ≥ 0 ns | 2.253 ns | one run | routed logic |
| Hold slack, fast corner, 5 % derate | ≥ 0 ns | 0.243 ns | one run | routed logic |
| Routing violations | 0 | 0 | one run | routed logic |

The project's own rows on blocks and modes:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Loop step error against the loop equations | ≤ 0.5 % | 0.074 % | tt | extracted |
| The same after start-up | ≤ 0.5 % | 0.066 % | ff_hot | extracted |
| The same over mismatch | ≤ 0.5 % | 0.063 % | sample 4 | extracted |
| Decisions against u2 or not held, in every whole-circuit run | 0 | 0 | every corner and sample | extracted |
| OTA1 DC gain over ±0.41 V | ≥ 75 dB | 77.9 dB | ff_hot | schematic |
| OTA1 tail margin | ≥ 0 mV | 153 mV | ss_cold | schematic |
| OTA2 DC gain over ±0.3 V | ≥ 50 dB | 62.2 dB | ss_cold | extracted |
| CMFB1 jump | 90 to 110 mV | 93.4 mV | ff_hot | schematic |
| CMFB2 jump | 90 to 110 mV | 99.7 mV | ss_cold | extracted |
| OTA2 output common mode from vcm | ≤ 30 mV | 5.3 mV | ff_hot | extracted |
| Trim step, least | ≥ 0.19 % | 0.241 % | ff_hot | extracted |
| Trim step, largest | ≤ 0.31 % | 0.288 % | ff_hot | extracted |
| Trim range, smaller end | ≥ 3.9 % | 4.10 % | ff_hot | extracted |
| Unit 3 imbalance at mid code over mismatch | ≤ 1.95 % | 0.025 % | sample 2 | extracted |
| Comparator delay | ≤ 10 ns | 1.82 ns | ss_cold | schematic |
| Comparator offset over mismatch | ≤ 10 mV | 4.83 mV | sample 6 | schematic |
| Comparator decisions flipped before the next cycle | 0 | 0 | every corner | schematic |
| Clock non-overlap | ≥ 15 ns | 24.8 ns | ff_hot | schematic |
| Delayed phase 2 after delayed phase 1 | ≥ 25 ns | 35.5 ns | ff_hot | schematic |
| SAC logic through d_cosim against the rule | 0 | 0 | every corner | logic |
| OTA2 phase margin in the drawn second integrator alone (integ2) | ≥ 60 deg | 85.4 deg | ff_hot | extracted |

## Signal to noise and distortion

The model's SNDR against input level at tt, with SAC on and off, is below. It peaks at
71.2 dB near -6 dBFS, and at -3 dBFS it is 69.2 dB in this four-seed curve (69.4 dB in the
row's eight-seed mean). A single-bit second-order loop overloads early, and at 0 dBFS the
SNDR has fallen to 37 dB. Between -51 and -42 dBFS the curve dips 3 to 6 dB below a slope of
one, where idle tones of the undithered loop fall into the band.

![SNDR against level](model-sndr-level.png)

The -3 dBFS spectrum of the model at tt (seed 1) carries HD3 of -71.7 dBc, which is the loop's
own, and HD2 of -98.8 dBc after the trim search.

![Model spectrum](model-spectrum.png)

Both plots and their figures come from `make model-curves` on 2026-12-24
(runs/model-curves-tt-2026-12-24.txt, drawn by nuthatch/curves.py), on the block figures of a
model bench run at tt. The model's noise is the noise bench's in-band estimate from .noise and
kT/C, added as white noise at the input.

The transistor spectrum of `make tone` (runs/tone-tt-2026-12-24-2048.txt, schematic, before the
second integrator was drawn) reads 75.25 dB of SNDR at -3.01 dBFS over 2048 cycles, with HD2 of
-77.15 dBc. Its floor is quantization alone, because ngspice's devices make no noise in a
transient.

![Transistor spectrum](../runs/tone-tt-2026-12-24-2048.png)

## Trim

Unit 3 is active on a share 0.5 + |x|/2 of the cycles, so the part of its charge that does not
change sign with the debt shows as HD2. The trim bank adds (m + 1/2) x 0.25 % of unit 3's charge
on the P side for trim4 = 0 and on the N side for trim4 = 1. On the extracted layout the steps
are 0.24 % to 0.29 % and the range at least ±4.10 % over the corners (trimcharge bench).

The production procedure is nuthatch/trim.py:

1. Apply a -3 dBFS tone at 1 kHz and take 2^20 bits for each reading. HD2 is the level of the
   second harmonic in dBc, through a Hann window.
2. Read HD2 with the word for +0.5 steps (00000) and for -0.5 steps (10000). The lower one
   gives the sign.
3. On that side, bisect the magnitude m from 0 to 15 by comparing HD2 at m and m + 1, reusing
   every reading. The search takes at most 10 readings.
4. Hold the word on the trim pins.

With a 2 % imbalance added to unit 3 in the model, the search landed on the exhaustive sweep's
best word at every corner, and HD2 went from -79.1 to -79.6 dBc before trim to -99.6 dBc or
lower (trim bench, CI run of b915ae4). The curve
below is the sweep at tt with +2 % (runs/model-curves-tt-2026-12-24.txt).

![HD2 against trim level](model-hd2-trim.png)

## SAC on and off

| Figure | SAC on | SAC off | Source |
|---|---|---|---|
| SNDR at -3 dBFS, 8-seed mean, tt | 69.42 dB | 69.85 dB | model |
| RMS first-integrator step, -3 dBFS 1 kHz | 0.112 of full scale | 0.216 | model |
| RMS first-integrator step, -3 dBFS 3.9 kHz, tt | 0.113 | 0.218 (feedback on every cycle, same bits) | transistors, extracted second integrator (agree bench, CI run of b915ae4) |
| Peak first-integrator output, -3 dBFS | 0.95 of full scale (±0.38 V single-ended) | 0.77 | model at tt with SAC on, ideal blocks with SAC off (logic bench) |

SAC halves the first integrator's RMS step (48 % less) but raises its peak, since the first
integrator also holds the debt. SNDR with SAC off stays within 1 dB of SAC on at every corner
and over the mismatch samples, which is the model_sac_off row.

## Power

Power of each block at tt while converting a -3 dBFS 1 kHz tone, cycles 8 to 63, with the
second integrator extracted (`make power-blocks`, runs/power-blocks-tt-2026-12-24.txt):

| Block | Power |
|---|---|
| OTA1 | 69.6 uW |
| OTA2 | 25.5 uW |
| Bias input, 10 uA at 1.8 V | 18.0 uW |
| Clock generator | 5.2 uW |
| Second-integrator switches and trim drive | 1.0 uW |
| Comparator | 0.2 uW |
| First-integrator switches | 0.05 uW |
| References and vcm | 0.3 uW |
| Total (power row) | 119.9 uW |

The SAC logic's cells are outside this figure. The routed sac_ctrl has 35 cells, two of them
flip-flops, switching once a cycle.

## Noise

The in-band input-referred noise is an estimate from .noise and kT/C, because ngspice's
devices are silent in transient (noise bench):

| Term, uV rms in band | tt | ss_cold | ff_hot |
|---|---|---|---|
| kT/C of Cs1 | 14.3 | 11.9 | 16.7 |
| kT/C of the second stage, shaped | 4.3 | 3.5 | 5.0 |
| OTA1 in band, flicker included | 5.5 | 4.7 | 6.0 |
| OTA1 wideband noise, sampled | 21.4 | 17.7 | 25.6 |
| Total | 26.7 | 22.1 | 31.5 |

## Conditions of the figures

The whole-circuit testbenches drive each input through 1 kOhm, the references through 100 Ohm
from ideal sources, and the supply through 0.5 Ohm. The clock comes through a kit clock buffer (sky130_fd_sc_hd__clkbuf_2)
and 200 Ohm, and bit drives a kit inverter with 5 fF of wire. The bias current is an ideal
10 uA source from the supply. A reference source with more than about 100 Ohm will take longer
to settle the DAC charge and is not covered.

## Layout

The second integrator is drawn: ota2 (93.4 x 74.2 um) and sc2 with its DAC units and both trim
banks (265.5 x 166.9 um). It passes DRC and LVS, and the extracted netlist is what every
whole-circuit figure above simulates.

![sc2](layout-sc2.png)

![ota2](layout-ota2.png)

## Open items

These are listed in signoff/pending, which CI prints.

| Item | Best figure | Reason |
|---|---|---|
| SAC's cut of the RMS first-integrator step, stretch row of 50 % | 48.1 % (model), 48.0 % (transistors at tt) | The SAC rule defers and cancels only what it can, and its cut at -3 dBFS is 48 % with ideal blocks too. The row gates nothing. |
| OTA1 DC gain of 75 dB over its swing at the crossings fs_hot and ff_hot_low (1.62 V, 85 C) | 68.6 dB and 72.3 dB | The fast lvt PMOS loads and the second stage lose output resistance there. Seven sizings were recorded without reaching it (doc/notes/ota1-gain-fast-pmos-low-supply.md). The CI corners hold it. |
| Two sets of eight noise seeds agreeing within 0.2 dB | 0.34 dB apart | A test of the review's claim about the 8-seed mean, kept as a listed miss. The SAC-off row's margin at ff_hot is 0.36 dB. |
| CI time and CPU, 30 min and 180 CPU-min aimed at | 40 to 52 min and 275 to 371 CPU-min for the same code (CI runs of b915ae4 and e7c64fc) | The locked rows need about 3060 whole-circuit cycles, which ngspice cannot run in 180 CPU-min even with no forced time points; the README gives the runs and attempts. |
