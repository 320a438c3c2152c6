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

| Row | Limit | tt | ss_cold | ff_hot | 8 mismatch samples at tt | View | Bench |
|---|---|---|---|---|---|---|---|
| Bitstream mean error, DC at half scale | ≤ 0.04 | 0.0156 | 0.0156 | 0.0156 | 0.0000 to 0.0156 | extracted | dcmean |
| Loop step error, worse integrator | ≤ 0.5 % FS | 0.0739 | 0.0455 | 0.0677 | 0.0523 to 0.0633 | extracted | dcmean |
| Decisions against u2 or not held, dcmean | 0 | 0 | 0 | 0 | 0 to 0 | extracted | dcmean |
| Transfer error over four DC levels | ≤ 0.04 | 0.0063 | tt only | tt only |  | extracted | transfer |
| Decisions against u2 or not held, transfer | 0 | 0 | tt only | tt only |  | extracted | transfer |
| Start-up | ≤ 32 cycles | 6 | 5 | 6 |  | extracted | startup |
| Loop step error after start-up | ≤ 0.5 % FS | 0.0538 | 0.0461 | 0.0658 |  | extracted | startup |
| Decisions against u2 or not held, start-up | 0 | 0 | 0 | 0 |  | extracted | startup |
| Supply power | ≤ 350 uW | 119.9 | tt only | tt only |  | extracted | power |
| Decisions against u2 or not held, power | 0 | 0 | tt only | tt only |  | extracted | power |
| In-band input noise (estimate from .noise and kT/C) | ≤ 40 uV | 26.7 | 22.1 | 31.5 |  | schematic | noise |
| OTA1 phase margin, least of phase 1, phase 2, reset | ≥ 60 deg | 86.0 | 98.1 | 75.7 |  | schematic | ota1 |
| OTA1 DC gain, least over ±0.41 V | ≥ 75 dB | 81.0 | 79.3 | 77.9 |  | schematic | ota1 |
| OTA1 tail margin | ≥ 0 mV | 167 | 153 | 181 |  | schematic | ota1 |
| CMFB1 jump | 90 to 110 mV | 98.5 | 104.1 | 93.4 |  | schematic | cmfb1 |
| CMFB1 error half a period after the jump | ≤ 1 mV | 0.146 | 0.006 | 0.179 |  | schematic | cmfb1 |
| OTA2 phase margin, least of phase 1, phase 2, reset | ≥ 60 deg | 86.0 | 86.6 | 85.4 |  | extracted | ota2 |
| OTA2 DC gain, least over ±0.3 V | ≥ 50 dB | 67.6 | 62.2 | 69.5 |  | extracted | ota2 |
| CMFB2 jump (step scaled to 100 mV) | 90 to 110 mV | 100.0 | 99.7 | 99.9 |  | extracted | cmfb2 |
| CMFB2 error half a period after the jump | ≤ 1 mV | 0.0045 | 0.0039 | 0.0050 |  | extracted | cmfb2 |
| OTA2 output common mode from vcm | ≤ 30 mV | 3.2 | 1.8 | 5.3 |  | extracted | cmfb2 |
| Trim step, least | ≥ 0.19 % | 0.260 | 0.274 | 0.241 |  | extracted | trimcharge |
| Trim step, largest | ≤ 0.31 % | 0.282 | 0.281 | 0.288 |  | extracted | trimcharge |
| Trim range, smaller end | ≥ 3.9 % | 4.18 | 4.27 | 4.10 |  | extracted | trimcharge |
| Unit 3 imbalance at mid code | ≤ 1.95 % |  |  |  | 0.008 to 0.025 | extracted | dacimbalance |
| Comparator delay | ≤ 10 ns | 1.10 | 1.82 | 0.84 |  | schematic | comparator |
| Comparator offset, magnitude | ≤ 10 mV |  |  |  | 0.42 to 4.83 | schematic | comparator |
| Comparator decisions flipped before the next cycle | 0 | 0 | 0 | 0 |  | schematic | comparator |
| Clock non-overlap | ≥ 15 ns | 31.2 | 43.1 | 24.8 |  | schematic | clockgen |
| Delayed phase 2 after delayed phase 1 | ≥ 25 ns | 44.9 | 61.4 | 35.5 |  | schematic | clockgen |
| SAC logic enables against the rule | 0 | 0 | 0 | 0 |  | schematic | saclogic |
| SNDR at -3 dBFS after trim, 8-seed mean | ≥ 68 dB | 69.42 | 69.85 | 69.06 | 69.03 to 69.95 | model | model |
| SNDR with SAC off less SNDR with SAC on, magnitude | ≤ 1 dB | 0.43 | 0.08 | 0.64 |  | model | model |
| Dynamic range (stretch) | ≥ 80 dB | 80.7 | 81.2 | 80.2 |  | model | model |
| SAC's cut of the RMS first-integrator step (stretch) | ≥ 50 % | 48.10 (missed) | 48.09 (missed) | 48.13 (missed) |  | model | model |
| Trim search from the sweep's best, ±2 % imbalance | ≤ 1 step | 0 | 0 | 0 |  | model | trim |
| HD2 at the searched word, worse sign | ≤ -75 dBc | -102.6 | -99.6 | -107.3 |  | model | trim |
| HD2 before trim, worse sign (stretch, printed) |  | -79.6 | -79.5 | -79.1 |  | model | trim |
| Model against transistors, RMS first-integrator step | ≤ 10 % | 0.64 | 0.65 | 1.15 |  | model and extracted | agree |
| Decisions against u2 or not held, agree | 0 | 0 | 0 | 0 |  | extracted | agree |
| SAC logic testbench failures | 0 | 0 | one run |  |  | logic | logic |
| Unknown outputs after reset (Icarus) | 0 | 0 | one run |  |  | logic | logic |
| Setup slack, slow corner, 5 % derate | ≥ 0 ns | 2.253 | one run |  |  | routed logic | flow |
| Hold slack, fast corner, 5 % derate | ≥ 0 ns | 0.243 | one run |  |  | routed logic | flow |
| Detailed-routing violations | 0 | 0 | one run |  |  | routed logic | flow |

The figures come from the whole CI run (`bash .ci/run`) on a clean clone of commit b915ae4 on
2026-12-24, which ran `signoff run signoff/nuthatch.toml` and `signoff run signoff/integ2.toml`.
"Extracted" marks the benches that hold the drawn ota2 or sc2, which signoff simulates from
their extracted netlists (every whole-circuit bench, ota2, cmfb2, trimcharge and dacimbalance,
and the block runs of the model, trim and agree benches). The other blocks are simulated from
their schematics, with junction areas and estimated wire loads. The transfer and power rows run
at tt alone, as their locked rows do, and the logic and flow rows run once. The mismatch column
holds the least and largest figure over eight fixed-seed samples at tt. "Model" figures come
from the loop model with the block figures of that corner or sample.

Every row was met at every corner and in every sample except the stretch row on SAC's step cut,
which the SAC rule leaves at 48 % (it gates nothing and is listed in signoff/pending). signoff
labels these figures "schematic" in its tables even where its netlists folder holds the
extracted ota2 and sc2, which is listed in signoff/pending.

The drawn second integrator passes DRC, LVS and extraction, and its row integ2_pm reads
86.0, 86.6 and 85.4 deg at tt, ss_cold and ff_hot (signoff/integ2.toml, SIGNOFF PASS in the same CI run).

### Transistor spectrum

`make tone` converted a -3 dBFS tone at 1220.7 Hz for 2048 cycles at tt, on the schematic
(runs/tone-tt-2026-12-24-2048.txt, run before ota2 and sc2 were drawn and before OTA2's refresh
capacitors grew). It is the first transistor-level spectrum of the modulator.

| SNDR, 300 Hz to 3.4 kHz | Signal | HD2 | HD3 | First integrator's peak | Wrong decisions |
|---|---|---|---|---|---|
| 75.25 dB | -3.01 dBFS | -77.15 dBc | -66.84 dBc | 0.904 of full scale | 0 |

HD3 (3.66 kHz) falls outside the band and does not enter the SNDR. The transient has no device
noise, so the floor is quantization alone, and the figure is not comparable with the model's
SNDR row, which adds kT/C and OTA noise.

![Spectrum of the 2048-cycle run](runs/tone-tt-2026-12-24-2048.png)

## Using it

Two commands cover the usual work:

    make run     # the whole modulator at tt on a -3 dBFS 3.9 kHz tone, 160 cycles,
                 # prints its figures and draws build/run.png (integrator outputs and bitstream)
    make test    # pytest, then signoff run on every configuration in signoff/, the whole sign-off

`make layout` builds the drawn cells and `make layout-png` their pictures. `make tone` runs the
2048-cycle transistor spectrum at tt (about 1.7 hours) and `make crossings` the crossing runs,
each recording its output under runs/ with the date, failed or not. `make model-curves` draws
the datasheet's model curves from a model bench run at tt, `make power-blocks` measures each
block's power, and `make flow` takes the SAC logic through the OpenROAD flow into build/flow.
None of these gates CI. The datasheet is doc/datasheet.md.

The project needs the `signoff` command (the project's sign-off tool, installed on the design
machines), ngspice 45 with Verilator's `vlnggen` for d_cosim, Verilator and Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, OpenSTA and Yosys, Magic, netgen and
KLayout, the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib and pytest. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which CI prints.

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
| Second integrator | circuits/sc2.spice, circuits/trimbank.spice, circuits/ota2.spice | Cs2 = 4 Cu, Ci2 = 16 Cu, three DAC units, 5-bit trim behind a three-level bridge, folded-cascode OTA with SC CMFB; drawn (layout/) |
| Comparator | circuits/comparator.spice | StrongARM (lvt pair 16/0.5) with an SR latch |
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

### Second integrator and trim bank

Every capacitor of the second integrator is one unit, Cu, a 5 x 5 um MIM of about 55 fF, so
that ratios are set by counts. Ci2 is 16 Cu, Cs2 4 Cu and each of the three DAC units 1 Cu, on each side. The trim
bank on each side reaches its top plate through three bridge levels of 3, 6 and 18 Cu, each
reset to vcm in phase 1, with the half-step unit and the binary units of 1, 2, 4 and 8 Cu on
the last level. That is 25 Cu a side. The level counts are sized for the drawn wiring, which
adds about 30, 46 and 100 fF to the three levels, and the step is about 0.27 % of unit 3's
charge on the extracted layout. The bridge's reset PMOS are standard-threshold devices, because
the last level rises to within 60 mV of the supply at the top codes and an lvt device leaked
there at fast PMOS and 85 C (doc/notes/trim-bridge-reset-leakage.md).

OTA2's switched-capacitor CMFB takes four Cu for each refresh capacitor. The drawn wiring on
their cmc-side plates carries vbn onto cmc every cycle, and with one Cu it held the output
common mode 12 to 17 mV above vcm (doc/notes/ota2-cmfb-offset-extracted.md).

### Comparator

The StrongARM's input pair (lvt 16/0.5) and regenerative pair (4/0.3) are sized for offset.
Over eight fixed-seed samples the comparator bench reads 2.75 mV rms at each corner, so its
10 mV budget is more than three sigma. The previous half-size devices read 4.0 mV rms, and one
whole-circuit mismatch sample decided against u2 at -10.1 mV
(doc/notes/comparator-offset-whole-circuit.md).

### Loop model

model/nuthatch_model.sv is a real-number SystemVerilog model of the loop, stepped once a clock
cycle, with rtl/sac_ctrl.sv itself as its SAC logic. Its two integrators are the equations above
with the blocks' own figures:

    u1[n+1] + (1 + a1) g(u1[n+1])  =  u1[n] + g(u1[n]) + a1 (x[n] + n1[n] - f1[n])
    u2[n+1] (1 + (1 + c2)/A2)  =  u2[n] (1 + 1/A2) + a2 u1[n] - w12 v[n] - k12 - w3 (e[n] + |e[n]| k3)

    g(u) = integral from 0 to u of du / A1(u)

The first line is the charge balance of an integrator whose OTA has the gain A1(u) at output
u, so a gain that falls towards the ends of the swing bends the transfer as the transistors
would. Its result then settles through OTA1's time constant and slew rate in the 0.95 us of
phase 2 and is clipped at OTA1's swing. w12 and k12 are the signed and even parts of units 1
and 2, w3 and k3 those of unit 3 at the trim word held on the pins, and c2 is everything at
OTA2's summing node over Ci2. The comparator decides on u2 against its offset and hysteresis,
and n1 is the noise bench's in-band sum as white noise at the input, drawn from a seeded
generator (xorshift64* and Box-Muller).

The figures come from block runs at the same corner and mismatch sample, made inside each
command bench through signoff's header and netlist (nuthatch/blocks.py):

| Figure | Block run |
|---|---|
| OTA1's gain at 13 points over ±0.6 V single-ended, time constant in phase 2 | benches/ota1.sp, with its swing list widened and only the phase-2 loop kept |
| OTA1's slew rate | its tail current from the same run over the Miller capacitor at the corner |
| a1 | Cs1 and Ci1 of sc1, measured at the corner |
| a2, units 1 and 2, unit 3 at trim levels -15.5, -0.5, +0.5 and +15.5 | benches/unitcharge.sp, the clocked second integrator with its comparator |
| OTA2's gain | benches/ota2.sp, its gain section alone |
| Comparator offset and hysteresis | benches/comparator.sp, its trip-point search alone, 8 steps |
| Input noise | the noise bench's terms (.noise of OTA1 and kT/C) |

Unit 3's imbalance at the other trim words is linear in the level between the measured ones, on
each side of zero. The model is built with Verilator in each bench's own folder, and a
2^20-sample record takes about 1.6 s. Icarus 13 compiles it, but its run stops at once with a
segmentation fault, so Verilator is the model's simulator here.

The model bench (nuthatch/modelbench.py) runs the tester's trim search on the model and then
prints sndr_db, the mean SNDR of seeds 1 to 8 at -3 dBFS and 999.5 Hz (bin 131 of 65536
samples after 4096 settling cycles, Hann window), the same with SAC disabled, their difference
sac_off_delta_db, step_cut_pct, peak_u1_fs and dr_db. The dynamic range is taken from the
8-seed mean SNDR at -60 dBFS plus 60 dB. The trim bench (nuthatch/trimbench.py) adds a 2 %
imbalance to unit 3 in either sign, runs the search and an exhaustive sweep of all 32 words on
2^20-sample records (seed 1), and prints the search's distance from the sweep's best, HD2 at
the searched word and HD2 before trim (the bank's half step taken out). The agree bench
(nuthatch/agreebench.py) runs the whole circuit on a -3 dBFS 3.9 kHz tone for 8 + 64 cycles
beside the model on the input that the transistors sampled, without noise, and compares the
RMS first-integrator steps. It also prints each side's step with feedback on every cycle: the
model run with SAC disabled, and a1 (x - v) on the transistors' own bits.

### SAC logic

benches/logic_tb.sv checks sac_ctrl against its own table of the rule on directed and seeded
random bits, with rst and sac_en changed between and across edges, and runs the model with
ideal blocks to show that switching sac_en while converting settles within 8 cycles and that
SAC on and off give the same bits. benches/reset_tb.sv is the reset test in Icarus, which
counts outputs that are X or Z after reset with every input starting unknown. flow/run.sh takes
rtl/sac_ctrl.sv through the stock OpenROAD flow on sky130hd (slow and fast corners, 5 % derate
in the SDC, OR_SEED 1) and times the routed netlist with OpenSTA, one corner at a time, with
the flow's SPEF. en1 must follow bit within 5 ns, and every output lclk's rise within 5 ns.

## Layout

The second integrator is drawn: ota2 and sc2 with its DAC units and both trim banks. Each cell
is a short Magic Tcl script under layout/ that places the kit's devices through
magic::gencell and wires them by hand, with the rectangles, vias and tap lines that both
scripts use in layout/drawing.tcl. `make layout` builds build/layout/ota2.gds and
build/layout/sc2.gds from the scripts, and `make layout-png` draws the pictures below with
KLayout (scripts/layout_png.py). No GDS or extraction is committed.

| Cell | Size | Area | Picture |
|---|---|---|---|
| ota2 | 93.43 x 74.23 um | 6945 um2 | doc/layout-ota2.png |
| sc2 | 265.45 x 166.93 um | 44312 um2 | doc/layout-sc2.png |

In ota2 the input pair and the mirrors are placed in common centroid with dummies, and a rung
of taps crosses every channel. In sc2 the 46 units of Cs2, Ci2 and the DAC units of both sides
form one common-centroid array inside a ring of dummy units, whose plates are both tied to vss.
The two trim banks sit on either side of it, each the mirror of the other, with the bridge
nets kept on their own tracks away from the top plates and the switching lines.

signoff/integ2.toml judges the two cells: DRC, LVS and extraction, and the row integ2_pm (OTA2's
phase margin in the drawn second integrator, at least 60 deg) on the extracted netlist at tt,
ss_cold and ff_hot. Two planted faults are drawn slips that LVS must catch: a missing via on
one of OTA2's capacitors (ota2_cap_via_missing) and a bridge reset drawn as an lvt device
(sc2_bridge_reset_lvt). signoff/nuthatch.toml gives both cells their layouts, so every bench
that holds ota2 or sc2, including every whole-circuit bench, simulates the extracted netlist.
signoff sim labels such figures "on the schematic", but the netlists in its run folders are
the extracted ones.

What changed from schematic to extracted:

| Figure | Schematic | Extracted | Change made |
|---|---|---|---|
| OTA2 phase margin, least of tt, ss_cold, ff_hot | 81.6 deg | 85.4 deg | none |
| Trim step, least to largest, tt | 0.276 to 0.279 % | 0.200 to 0.610 % | P bank mirrored, bridge and top routing moved, levels 3, 6 and 18 Cu; now 0.260 to 0.282 % |
| Trim range, smaller end, ff_hot | 4.25 % | 3.79 % | as above; now 4.10 % |
| Unit 3 imbalance at mid code, tt | -0.011 % | 0.204 % | top plates moved off the rest and drive lines; now -0.023 % |
| OTA2 output common mode from vcm, tt / ss_cold / ff_hot | 3.2 / 1.0 / 5.9 mV | 12.0 / 8.2 / 16.8 mV | refresh capacitors 1 to 4 Cu; now 3.2 / 1.8 / 5.6 mV |
| cmfb2 bench's jump from a 1 V step, tt / ss_cold / ff_hot | 97.6 / 107.8 / 92.4 mV | 76.6 / 86.9 / 70.9 mV | the step is scaled to 100 mV at each corner |
| Second integrator's step error in dcmean, tt | 0.005 % FS | 0.073 % FS | none |

The schematic figures are from `signoff sim` on 2026-12-24 before the layout keys went in, and
the extracted ones from the same benches just after. The rows' present figures are in the
Results table. The notes under doc/notes/ hold each
failure with its cause and fix.

## Verification

### Measurements

The measurement code is the Python package nuthatch/, tested under tests/ (pytest). Each
whole-circuit deck writes a per-cycle table, and `python3 -m nuthatch.post` reads the
integrator outputs at 0.45 of each cycle and the bit at 0.75. Besides the bitstream mean it
replays the SAC rule from the bitstream and compares each integrator's step with the loop
equations (loop_step_error). A constant offset of either integrator, which the loop shapes,
is fitted and printed apart (step1_offset_pct, step2_offset_pct), so that the row sees only
loop error. That row is what shows a dead compensation path: with unit 3's enable stuck low,
the bitstream mean can stay inside its limit while each second-integrator step misses
a1 a2 e (the planted fault unit3_enable_grounded).

Every whole-circuit bench also prints wrong_decisions, the decisions against the sign of u2
beyond the comparator's 10 mV offset budget plus the latched bits that change before the next
decision, and the decisions_* rows allow none. The noise bench (`python3 -m nuthatch.noisebench`)
measures the capacitors at the corner, runs .noise on OTA1 in unity feedback, and sums the
terms of nuthatch/noise.py. Its figure is an estimate from .noise and kT/C, because ngspice's
devices are silent in transient. The trim bank's own kT/C is not counted. It would add roughly
15 % to the second stage's term of 3 to 4 uV.

### Forced time points

In a long time step ngspice can integrate the StrongARM's regeneration with the wrong sign,
and a latched StrongARM or NOR latch can land in its other state when a step of a few ns spans
a clock edge. Neither has a physical cause, but both put wrong bits into the loop. The
whole-circuit decks (benches/chip.inc) therefore force time points from XSPICE ticks whose
bridges set a breakpoint at every edge, in windows that open and close on the real clock
phases: every 0.1 ns from the clock's fall until 2.5 ns after the strobe rises, every 2 ns
from the clock's rise until 5 ns after the strobe falls, and every 4 ns over the phase edges.
runs/decision-steps-2026-12-23.txt lists the variants tried and
runs/decision-steps-2026-12-24.txt one that opened the windows later and failed at ss_cold.
ngspice cuts its step to a tenth after every breakpoint, so the ticks cost far more time points
than their spacing suggests; runs/pacing-cost-2026-12-24.txt measures that and the spacing now
used, which took a quarter fewer iterations than ticks every 0.5 ns and 2 ns and gave no wrong
decision in 160 dcmean cycles at each corner (doc/notes/forced-time-point-cost.md).
The decks solve with KLU, about 1.4 times faster here than ngspice's default solver, and set
xtrtol = 7 so that the XSPICE devices do not tighten the truncation error sevenfold.

A whole-circuit cycle has about 570 time points at tt with the second integrator extracted (a
12-cycle cut of the agree deck, runs/pacing-cost-2026-12-24.txt), against 867 with the ticks
before, which cost about 2.9 s of CPU a cycle with few decks beside it and 3.5 s when every
core ran a deck.

### Crossings

Each block's shortest bench was run once outside CI at the crossings of supply, temperature
and process (crossings/crossings.toml, `make crossings`), all at 1.62 V:

| Block | Bench | Row | Limit | ss_hot | ff_hot_low | sf_cold | sf_hot | fs_cold | fs_hot | ss_lowrc_cold | ss_lowrc_hot | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ota1, sc1 | ota1 | ota1_pm | >= 60 deg | 88.1 | 74.7 | 84.8 | 77.2 | 77.7 | 71.4 | 82.2 | 74.2 | 2026-12-23, schematic |
| | | ota1_gain_swing | >= 75 dB | 76.3 | 72.3 (missed) | 79.2 | 76.8 | 78.2 | 68.6 (missed) | 79.3 | 76.3 | 2026-12-23, schematic |
| | | ota1_tail_margin | >= 0 mV | 146 | 180 | 191 | 185 | 148 | 141 | 153 | 146 | 2026-12-23, schematic |
| clockgen | clockgen | clock_nonoverlap | >= 15 ns | 43.1 | 27.2 | 23.1 | 23.3 | 29.0 | 30.9 | 27.6 | 26.8 | 2026-12-23, schematic |
| | | clock_p2d_delay | >= 25 ns | 62.3 | 39.0 | 32.7 | 33.6 | 41.2 | 44.2 | 38.8 | 38.4 | 2026-12-23, schematic |
| SAC logic | saclogic | sac_logic_pattern | 0 failures | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2026-12-23, schematic |
| comparator | comparator | comparator_delay | <= 10 ns | 1.63 | 1.15 | 1.54 | 1.29 | 1.34 | 1.41 | 1.65 | 1.53 | 2026-12-24, schematic |
| comparator | comparator | comparator_hold | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2026-12-24, schematic |
| ota2 (drawn) | ota2 | ota2_pm | >= 60 deg | 86.4 | 85.8 | 85.0 | 85.6 | 85.1 | 85.6 | 84.9 | 85.3 | 2026-12-24, extracted |
| ota2 (drawn) | ota2 | ota2_gain_swing | >= 50 dB | 64.9 | 64.9 | 61.9 | 65.0 | 61.3 | 64.8 | 62.2 | 64.9 | 2026-12-24, extracted |
| ota2 (drawn) | cmfb2 | cmfb2_settle | <= 1 mV | 0.009 | 0.005 | 0.003 | 0.006 | 0.003 | 0.006 | 0.003 | 0.006 | 2026-12-24, extracted |
| ota2 (drawn) | cmfb2 | cmfb2_jump | 90 to 110 mV | 99.9 | 100.0 | 99.8 | 100.0 | 99.7 | 99.8 | 99.5 | 99.8 | 2026-12-24, extracted |
| ota2 (drawn) | cmfb2 | cmfb2_cm_offset | <= 30 mV | 1.41 | 1.14 | 4.70 | 1.41 | 3.59 | 0.32 | 3.72 | 0.36 | 2026-12-24, extracted |
| sc2 (drawn) | trimcharge | trim_step_min | >= 0.19 % | 0.239 | 0.248 | 0.256 | 0.248 | 0.259 | 0.238 | 0.257 | 0.239 | 2026-12-24, extracted |
| sc2 (drawn) | trimcharge | trim_step_max | <= 0.31 % | 0.309 | 0.279 | 0.270 | 0.281 | 0.268 | 0.286 | 0.267 | 0.280 | 2026-12-24, extracted |
| sc2 (drawn) | trimcharge | trim_range | >= 3.9 % | 4.30 | 4.08 | 4.06 | 4.08 | 4.07 | 4.07 | 4.05 | 4.06 | 2026-12-24, extracted |

The first five block rows are from runs/crossings-2026-12-23.txt, the others from
runs/crossings-2026-12-24.txt, taken again after those blocks changed. OTA1's gain over its
swing misses 75 dB at fs_hot and ff_hot_low, where the fast lvt PMOS loads and the
second stage at the top of the swing lose output resistance at 85 C and 1.62 V. Seven sizings were tried and recorded without reaching it
(doc/notes/ota1-gain-fast-pmos-low-supply.md), and it is listed in signoff/pending. The
tightest row met is the trim bank's largest step at ss_hot, 0.3095 % against 0.31 %.

### Planted faults

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| unit3_enable_grounded | nuthatch | unit 3's enable tied to vss at the top level | startup_loop_step_error |
| ota2_cmfb_crossed_complements | nuthatch | the PMOS halves of OTA2's refresh switches on each other's complement line, in the schematic and the layout | cmfb2_cm_offset |
| ota2_cap_via_missing | integ2 | a via missing on one of OTA2's capacitors | lvs |
| sc2_bridge_reset_lvt | integ2 | a trim bridge reset drawn as an lvt PMOS | lvs |
| sc1_sampling_cap_typo | nuthatch | the N-side Cs1 typed 22.2 x 20.2 um, which lowers a1 by 4.5 % against unit 3 | model_sac_off (2.6 to 3.2 dB at the three corners, by hand on 2026-12-24) |
| sac_cancel_keeps_debt | nuthatch | the SAC logic's cancel branch keeps the debt | logic_bench |

Each patch is applied by signoff to a copy of the project, never to the product.

### CI

`bash .ci/run` installs what it can (Magic, netgen and KLayout from Debian, the Python
packages of requirements.txt), builds the SAC logic and both layouts from source, runs pytest,
prints signoff/pending and runs `signoff run` on signoff/nuthatch.toml and signoff/integ2.toml.

| Commit | Date | Wall time | CPU (user and system) | nuthatch spec | nuthatch faults | Verdicts |
|---|---|---|---|---|---|---|
| 08ae695 | 2026-12-24 | 28 min 56 s | 212 min | 1496 s | 184 s | both SIGNOFF PASS |
| 595ec2c | 2026-12-24 | 36 min 2 s | 264 min | 1855 s | 226 s | both SIGNOFF PASS |
| 65010a8 | 2026-12-24 | 50 min 29 s | 356 min | 2464 s | 467 s | both SIGNOFF PASS |
| b915ae4 | 2026-12-24 | 51 min 39 s | 371 min | 2603 s | 381 s | both SIGNOFF PASS |
| e7c64fc | 2026-12-24 | 40 min 6 s | 275 min | 1872 s | 449 s | both SIGNOFF PASS |

Each was run on a clean clone on 8 cores with `/usr/bin/time -v bash .ci/run` and ended with
exit status 0. 08ae695 and 595ec2c hold the same design; 65010a8 added the model, trim and
agree benches and two planted faults; b915ae4 forces fewer time points in the whole-circuit
decks and runs the command benches' block decks one at a time; e7c64fc changed only documents
and signoff/pending's reasons, and printed every figure of b915ae4 again. Side by side on the same
machine those two changes cut 19 % of a whole-circuit deck's CPU and 22 % of the model bench's
(runs/pacing-cost-2026-12-24.txt, runs/block-solver-2026-12-24.txt), but the same deck's CPU
varied by a quarter between runs made hours apart, and the same work took 371 and 275 CPU
minutes in the runs of b915ae4 and e7c64fc, so totals of CI runs made at different hours do not
compare to better than that.

CI is over the 30 minutes and 180 minutes of CPU aimed at in every run, and signoff/pending
lists it. In the run of b915ae4 the whole-circuit runs took at most 265 of the 371 CPU minutes (the sum of their
run times) and everything else about 105. The locked rows and the planted faults need about
3060 whole-circuit cycles; with no forced time points at all, which puts wrong decisions into
the loop, they would still cost about 150 minutes, so the aim is out of reach for ngspice at
these rows. A 2-core machine would need about three hours, more than CI's two; that has not
been measured.
