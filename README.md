# nuthatch-sdm

nuthatch-sdm is a hard macro for the microphone path of a narrowband radio SoC. It is a
second-order, single-bit, fully differential switched-capacitor delta-sigma modulator that samples
at 500 kHz and covers 300 Hz to 3.4 kHz (oversampling ratio 73.5). It is built on SKY130 1.8 V
devices for a supply of 1.62 V to 1.98 V and -40 C to 85 C, with a full scale of ±0.8 V
differential. The first integrator uses Signal Adaptive Control (SAC): first-stage feedback that
the next cycle would cancel is skipped, and the second stage makes up for it, so the bitstream is
that of a conventional loop while the first integrator takes smaller steps.

```
              clk ──► clockgen ──► p1 p1d p2 p2d (and complements), strobe, lclk
                                   │
 vinp ──►┌─────┐   ┌──────┐ u1 ┌─────┐   ┌──────┐ u2 ┌────────────┐
 vinn ──►│ sc1 │──►│ ota1 │───►│ sc2 │──►│ ota2 │───►│ comparator │──► bit
         └─────┘   └──────┘    └─────┘   └──────┘    └────────────┘
           ▲ en1                 ▲ en3, sgn3, trim[4:0]         │
           │                     │                              │
           └──── sac_ctrl (SystemVerilog, debt register) ◄──────┘ bit, lclk, rst, sac_en
```

## Results

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Bitstream mean error, DC at half scale | ≤ 0.04 | 0.0000 | 0.0156 | 0.0000 | dcmean |
| Step error against the loop equations | ≤ 0.5 % FS | 0.0095 % | 0.0219 % | 0.0113 % | dcmean |
| Transfer error over four DC levels | ≤ 0.04 | 0.0156 | not run | not run | transfer |
| Start-up | ≤ 32 cycles | 7 | 6 | 7 | startup |
| Supply power | ≤ 350 uW | 118 | 104 (sim) | 140 (sim) | power |
| In-band input noise (estimate from .noise and kT/C) | ≤ 40 uV | 26.7 | 22.1 | 31.5 | noise |
| OTA1 phase margin, least of phase 1, phase 2, reset | ≥ 60 deg | 86.1 | 98.2 | 75.9 | ota1 |
| OTA1 DC gain, least over ±0.41 V | ≥ 75 dB | 81.0 | 79.3 | 77.9 | ota1 |
| OTA1 tail margin | ≥ 0 mV | 167 | 153 | 181 | ota1 |
| CMFB1 jump | 90 to 110 mV | 101.4 | 106.8 | 97.4 | cmfb1 |
| CMFB1 error 1 us after the jump | ≤ 1 mV | 0.016 | 0.137 | 0.133 | cmfb1 |
| OTA2 phase margin, least of phase 1, phase 2, reset | ≥ 60 deg | 81.6 | 88.0 | 81.0 | ota2 |
| OTA2 DC gain, least over ±0.3 V | ≥ 50 dB | 67.7 | 62.3 | 69.6 | ota2 |
| CMFB2 jump | 90 to 110 mV | 98.2 | 108.1 | 93.4 | cmfb2 |
| CMFB2 error 1 us after the jump | ≤ 1 mV | 0.0032 | 0.0035 | 0.0030 | cmfb2 |
| Trim step, least | ≥ 0.19 % | 0.246 | 0.277 | 0.222 | trimcharge |
| Trim step, largest | ≤ 0.31 % | 0.257 | 0.279 | 0.224 | trimcharge |
| Comparator delay | ≤ 10 ns | 1.12 | 1.84 | 0.86 | comparator |
| Comparator decisions flipped before the next cycle | 0 | 0 | 0 | 0 | comparator |
| Clock non-overlap | ≥ 15 ns | 31.2 | 43.1 | 24.8 | clockgen |
| Delayed phase 2 after delayed phase 1 | ≥ 25 ns | 44.9 | 61.3 | 35.5 | clockgen |
| SAC logic enables against the rule | 0 failures | 0 | 0 (see below) | 0 | saclogic |

The figures come from the whole `signoff run signoff/nuthatch.toml` that CI made on a clean clone
on 2026-12-23, on the schematic (transistors with junction areas and estimated wire loads). The
rows of power and transfer run at tt alone there, so their other corners, marked (sim), come from
`signoff sim signoff/nuthatch.toml BENCH --corner C --samples 0` on the same day. The SAC logic
bench missed at ss_cold in that run (18 failures), because it read the register 2 ns after lclk
(doc/notes/sac-register-read-early.md). After the fix, `signoff sim` reads 0 at all three corners.
The mismatch row (8 fixed seeds at tt) gives a mean error of at most 0.0156, and the planted fault
unit3_enable_grounded was caught. The noise figure is an estimate from .noise and kT/C, because
ngspice has no periodic noise analysis and its devices are silent in transient. The comparator's
offset over eight fixed-seed samples at tt is 4.0 mV rms (worst +6.6 mV), against a 10 mV budget.
No figure comes from the model yet, and the rows of the model, the trim search, the model's
agreement, the logic bench and the logic's flow are not built yet.

Rows that are not met, and parts that are not built yet, are listed in signoff/pending with
their reasons and best figures. CI prints that list.

## Using it

Two commands cover the usual work:

    make run     # the whole modulator at tt on a -3 dBFS 3.9 kHz tone, 160 cycles,
                 # prints its figures and draws build/run.png (integrator outputs and bitstream)
    make test    # pytest, then signoff run signoff/nuthatch.toml, the whole sign-off

The project needs the `signoff` command (the project's sign-off tool, installed on the design
machines), ngspice 45 with Verilator's `vlnggen` for d_cosim, the SKY130 kit under `$PDK_ROOT`,
and Python 3 with numpy, scipy and matplotlib. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

`make tone` runs the 4096-cycle transistor spectrum at tt and records its output under runs/ with
its date and corner. At the present cycle rate it needs about 3.8 hours of CPU, so it gates
nothing. Its first run (runs/tone-tt-2026-12-23.txt) was stopped after 38 minutes of CPU and gave
no spectrum.

## Ports of nuthatch_sdm

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | |
| vinp, vinn | in | vcm ± 0.4 V at full scale | Differential input |
| vrefp, vrefn, vcm | in | 1.3 V, 0.5 V, 0.9 V | References |
| ibias | in | 10 uA into the pin | Bias current |
| clk | in | 500 kHz, 50 % | Sampling clock |
| rst | in | high active | Shorts both integrating capacitors |
| trim4 .. trim0 | in | static | Trim code, trim4 the sign, trim3 .. trim0 the magnitude |
| bit | out | rail to rail | Bitstream, 1 is +full scale |
| lclk | out | rail to rail | Logic clock, rising at the start of phase 1 |
| en1, en3, sgn3 | in | from sac_ctrl | First-stage DAC enable, unit 3 enable, sign of the debt |

The hard macro is nuthatch_sdm plus the synthesised sac_ctrl. sac_ctrl takes lclk, rst, sac_en
and bit, and drives en1, en3 and sgn3.

## Design

### Loop

The loop is the Boser-Wooley structure with two delaying integrators. With v[n] = ±1 the sign of
u2[n], in units of full scale,

    u1[n+1] = u1[n] + a1 (x[n] - f1[n])
    u2[n+1] = u2[n] + a2 u1[n] - b2 v[n] - a1 a2 e[n]

with a1 = Cs1/Ci1 = 1/4, a2 = Cs2/Ci2 = 1/4 and b2 = 2 a1 a2 = 1/8, which gives an NTF of
(1 - z^-1)^2. A conventional loop has f1 = v and e = 0.

### Signal Adaptive Control

The logic keeps a debt e in {-1, 0, +1}, the feedback that the first stage still owes. Each cycle,
after the comparator has decided v:

| debt e | first-stage feedback f1 | next debt |
|---|---|---|
| 0 | 0, deferred | v |
| -v | 0, cancels | 0 |
| v | v | v |

In every row f1[n] = v[n] - (e[n+1] - e[n]). Put into the first integrator's equation, this gives

    (u1 - a1 e)[n+1] = (u1 - a1 e)[n] + a1 (x[n] - v[n])

so u1 - a1 e follows the conventional first integrator exactly. The second integrator sees
a2 u1 = a2 (u1 - a1 e) + a1 a2 e, and the term -a1 a2 e[n] that unit 3 subtracts removes the
extra part. Its input is then the conventional one, and with ideal integrators the bitstream is
that of the conventional loop bit for bit. For example, with e = 0 and the bits + then -, the
conventional first integrator takes -a1 then +a1 of feedback, while SAC takes neither.

The second stage takes -(1/16)(2v + e) of full scale through three equal DAC units of Cu. Units
1 and 2 carry v on every cycle, and unit 3 carries e and idles when e = 0. The logic's outputs
follow from the table:

| Output | SAC enabled | SAC disabled (sac_en low) |
|---|---|---|
| en1 | e = v, decided from the new bit | 1 |
| en3 | e ≠ 0 | 0 |
| sgn3 | e = +1 | 0 |

The debt register updates on the rising edge of lclk, at the start of the next cycle, while the
latch still holds the bit. en3 and sgn3 come from the register and are steady through the cycle,
and only en1 depends on the new bit. rst clears the register.

Unit 3 is active on a share 0.5 + |x|/2 of cycles, which is even in the signal. The part of its
differential charge that does not change sign with e (the imbalance) therefore shows as HD2. The
trim bank adds an even charge of (m + 1/2) x 0.25 % of unit 3's charge on the P side for a
positive code and on the N side for a negative one, whenever unit 3 is active. Its drive ignores
sgn3 on purpose, because a trim that followed sgn3 would only change unit 3's gain and leave the
even error in place.

Finite gain in OTA1 costs more with SAC than without. The first integrator holds the debt a1 e,
leaks about a1/A1 of it each cycle, and unit 3 subtracts it in full, which leaves an unshaped error
at the input. OTA1 is therefore held to 75 dB over its whole ±0.41 V swing.

### Blocks

| Block | File | Contents |
|---|---|---|
| Clock generator | circuits/clockgen.spice | Non-overlapping phases with delayed copies and complements, strobe, lclk |
| First integrator | circuits/sc1.spice, circuits/ota1.spice | Cs1 = 1 pF, Ci1 = 4 pF a side, three-level DAC on Cs1, two-stage Miller OTA with SC CMFB |
| Second integrator | circuits/sc2.spice, circuits/trimbank.spice, circuits/ota2.spice | Cs2 = 4 Cu, Ci2 = 16 Cu, three DAC units, 5-bit trim behind a series bridge, folded-cascode OTA |
| Comparator | circuits/comparator.spice | StrongARM with an SR latch |
| SAC logic | rtl/sac_ctrl.sv | Debt register and enables, run through d_cosim with Verilator |
| Top level | circuits/modulator.spice | nuthatch_sdm, wiring the blocks, with wire estimates |

Every phase edge follows a clk edge through the clock generator's gates and RC delays. At tt
(clockgen bench) the phases are, in ns from the rising clk edge:

| Signal | High from | to |
|---|---|---|
| p1, lclk | 47 | 1001 |
| p1d | 60 | 1015 |
| strobe | 1001 | 2015 |
| p2 | 1047 | 2000 |
| p2d | 1060 | 2015 |

The comparator decides as p1 falls, the debt register takes the held bit on lclk's rise, and
en3 and sgn3 are then steady through the cycle.

The benches are plain ngspice decks under benches/. benches/sac_logic.inc wraps the Verilated
sac_ctrl (build/sac_ctrl.so, built from source by `make`) with bridges whose delays are set and
kit standard-cell buffers on both sides. The whole-circuit decks drive the clock through a kit
clock buffer and 200 Ohm, the input through 1 kOhm, and the references through 100 Ohm.

### Measurements

The measurement code is the Python package nuthatch/, tested under tests/. Each whole-circuit
deck writes a per-cycle table, and `python3 -m nuthatch.post` reads the integrator outputs at
0.45 of each cycle and the bit at 0.75. Besides the bitstream mean it replays the SAC rule from
the bitstream and compares each integrator's step with the loop equations, which is the
loop_step_error row. That row is what shows a dead compensation path: with unit 3's enable stuck
low, the bitstream mean can stay inside its limit while each second-integrator step misses a1 a2 e
(the planted fault unit3_enable_grounded). The noise bench (`python3 -m nuthatch.noisebench`)
measures the capacitors at the corner, runs .noise on OTA1 in unity feedback, and sums the terms
of nuthatch/noise.py.

### Run time

A whole-circuit transient holds 442 transistors and costs about 3.3 s of CPU a cycle at tt
(dcmean, 162 cycles in 9 minutes on one thread, with the forced time points described in
doc/notes/comparator-precharge-flip.md). The whole-circuit benches' time limits in
signoff/nuthatch.toml are set from that rate. The transfer row alone took 43 minutes of CPU
at tt (648 cycles), so the whole CI run took 63 minutes on 8 cores (52 of them for the rows and
11 for the planted fault), past the 30 minutes that CI aims at.

## Layout

Nothing is drawn yet. The second integrator (ota2 and sc2 with the trim bank) is to be drawn in
common centroid with Magic and the kit's generators, checked with netgen, and judged extracted.
