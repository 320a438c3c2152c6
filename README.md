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

## Status

The last whole CI run is recorded in runs/ci-2026-12-25-39a8d20.md: `bash .ci/run` on a clean
clone of commit 39a8d20 (2026-12-25, 8 cores), which ended with exit status 2. integ2 ended
SIGNOFF PASS and nuthatch SIGNOFF FAIL, on four wrong decisions (dcmean's mismatch samples 4
and 7, the transfer bench's levels 2 and 3), the step error they caused in sample 4, the start-up
run at ff_hot, which overran its time-out, and model_sac_levels, which is on the pending list.
The wrong decisions were bits that ngspice flipped in one step across the strobe fall; the
forced time points now open a window a few ns before that fall, and reruns of the four failing
decks kept every bit. The start-up window of commit 39a8d20 that slowed the start-up run was
taken out again (doc/notes/comparator-precharge-flip.md); the start-up run at ff_hot then met
its rows in 5 min (runs/checks-2026-12-25.txt). No whole CI run has yet been made on them. Every planted fault was caught. The record holds
signoff's spec tables, with each row's worst figure, where it fell and its least and greatest
value, the value at every corner and sample, and the planted faults. The datasheet gives the
worst figure of each row once, and which view (model, schematic or extracted) made it.

Open, and listed in signoff/pending with their best figures: model_sac_levels, SAC's SNDR
difference over the level sweep (1.49 to 2.12 dB against 1 dB: SAC ahead near -51 dBFS, behind
by up to 1.49 dB at -57 to -60 dBFS; doc/notes/sac-level-sweep-unit3.md); OTA1's gain over its
swing at two crossings; the stretch row on SAC's step cut; the CI time; the symmetry of the drawn
sc2; and the transistor tone's restatement with the band of bins 2 to 14. The last transistor
tone, `make tone` on 2026-12-24 (runs/tone-tt-2026-12-24-2048.txt, schematic, before ota2 and sc2
were drawn), read 75.25 dB of SNDR at -3.01 dBFS over bins 2 to 13 (488 Hz to 3.17 kHz) of 2048
cycles, with HD2 at -77.15 dBc and no wrong decision; its floor is quantization alone, since
ngspice's devices are silent in transient.

## Using it

Two commands cover the usual work:

    make run     # the whole modulator at tt on a -3 dBFS 3.9 kHz tone, 160 cycles,
                 # prints its figures and draws build/run.png (integrator outputs and bitstream)
    make test    # pytest, then signoff run on every configuration in signoff/, the whole sign-off

`make layout` builds the drawn cells, `make tone` the 2048-cycle transistor spectrum at tt,
`make crossings` the crossing runs, `make model-curves` the datasheet's model curves,
`make power-blocks` each block's power and `make flow` the SAC logic through the OpenROAD flow,
each recording its output under runs/ with the date, failed or not. None of these gates CI. The
datasheet is doc/datasheet.md.

The project needs the `signoff` command (the project's sign-off tool, installed on the design
machines), ngspice 45 with Verilator's `vlnggen` for d_cosim, Verilator and Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, OpenSTA and Yosys, Magic, netgen and
KLayout, the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib and
pytest. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI prints.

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

These are the pins of the macro, nuthatch_sdm with the synthesised SAC logic (rtl/sac_ctrl.sv).
Inside it, sac_ctrl takes lclk, rst, sac_en and bit and drives en1, en3 and sgn3 into the analog
core.

## Design

### Loop and Signal Adaptive Control

The loop is the Boser-Wooley structure with two delaying integrators. With v[n] = ±1 the sign of
u2[n], in units of full scale,

    u1[n+1] = u1[n] + a1 (x[n] - f1[n])
    u2[n+1] = u2[n] + a2 u1[n] - b2 v[n] - a1 a2 e[n]

with a1 = Cs1/Ci1 = 1/4, a2 = Cs2/Ci2 = 1/4 and b2 = 2 a1 a2 = 1/8, which gives an NTF of
(1 - z^-1)^2. A conventional loop has f1 = v and e = 0. With SAC the logic keeps a debt e in
{-1, 0, +1}, the feedback that the first stage still owes:

| debt e | first-stage feedback f1 | next debt |
|---|---|---|
| 0 | 0, deferred | v |
| -v | 0, cancels | 0 |
| v | v | v |

In every row f1[n] = v[n] - (e[n+1] - e[n]), so u1 - a1 e follows the conventional first
integrator exactly, and the term -a1 a2 e[n] that unit 3 subtracts removes the rest from the
second integrator's input. With ideal integrators the bitstream is that of the conventional loop
bit for bit. The second stage takes -(1/16)(2v + e) of full scale through three equal DAC units
of Cu: units 1 and 2 carry v on every cycle, and unit 3 carries e and idles when e = 0.

| Output | SAC enabled | SAC disabled (sac_en low) |
|---|---|---|
| en1 | e = v, decided from the new bit | 1 |
| en3 | e ≠ 0 | 0 |
| sgn3 | e = +1 | 0 |

The debt register updates on the rising edge of lclk, while the latch still holds the bit, so
en3 and sgn3 are steady through the cycle and only en1 depends on the new bit. rst clears it.
Unit 3 is active on a share 0.5 + |x|/2 of cycles, which is even in the signal, so the part of its
charge that does not change sign with e shows as HD2. The trim bank adds (m + 1/2) x 0.25 % of
unit 3's charge on the P side for a positive word and on the N side for a negative one, whenever
unit 3 is active; its drive ignores sgn3, because a trim that followed sgn3 would only change
unit 3's gain.

Finite gain in OTA1 costs more with SAC than without: the first integrator holds the debt a1 e
and leaks about a1/A1 of it each cycle, while unit 3 subtracts it in full. OTA1 is therefore held
to 75 dB over its whole ±0.41 V swing.

### Blocks

| Block | File | Contents |
|---|---|---|
| Clock generator | circuits/clockgen.spice | Non-overlapping phases with delayed copies and complements, strobe, lclk |
| First integrator | circuits/sc1.spice, circuits/ota1.spice | Cs1 = 1 pF, Ci1 = 4 pF a side, three-level DAC on Cs1, two-stage Miller OTA with SC CMFB |
| Second integrator | circuits/sc2.spice, circuits/trimbank.spice, circuits/ota2.spice | Cs2 = 4 Cu, Ci2 = 16 Cu, three DAC units, 5-bit trim behind a three-level bridge, folded-cascode OTA with SC CMFB; drawn (layout/) |
| Comparator | circuits/comparator.spice | StrongARM (lvt pair 16/0.5) with an SR latch |
| SAC logic | rtl/sac_ctrl.sv | Debt register and enables, run through d_cosim with Verilator |
| Top level | circuits/modulator.spice | nuthatch_sdm, wiring the blocks, with wire estimates |

Every phase edge follows a clk edge through the clock generator's gates and RC delays; the
datasheet gives the phases at tt. The comparator decides as p1 falls, the debt register takes the held bit on lclk's rise, and
en3 and sgn3 are then steady through the cycle. The benches are plain ngspice decks under
benches/. benches/sac_logic.inc wraps the Verilated sac_ctrl (build/sac_ctrl.so, built from
source by `make`) with bridges whose delays are set and kit standard-cell buffers on both sides.
The whole-circuit decks drive the clock through a kit clock buffer and 200 Ohm, the input
through 1 kOhm, and the references through 100 Ohm.

### First integrator

OTA1 is a two-stage Miller OTA with an lvt NMOS input pair at vcm. Its switched-capacitor CMFB
samples the output common mode on two sense capacitors, and an inverting mirror carries the
control node to the gates of the first-stage loads. That mirror's gate node was a pole near the
common-mode crossover, so it is built from six 2 uA units, and the refresh capacitors are
9 x 9 um so that each refresh still takes about a quarter of the error
(doc/notes/ota1-cm-loop-margin.md).

### Second integrator and trim bank

Every capacitor of the second integrator is one unit, Cu, a 5 x 5 um MIM of about 55 fF, so
that ratios are set by counts. Ci2 is 16 Cu, Cs2 4 Cu and each of the three DAC units 1 Cu, on
each side. The trim bank on each side reaches its top plate through three bridge levels of 3, 6
and 18 Cu, each reset to vcm in phase 1, with the half-step unit and the binary units of 1, 2, 4
and 8 Cu on the last level. That is 25 Cu a side. The level counts are sized for the drawn
wiring, and the step is about 0.27 % of unit 3's charge on the extracted layout.

The bridge resets must bring every level back to vcm within phase 1 at ss_cold, where neither a
minimum lvt NMOS nor a standard PMOS conducts at mid-rail. bridge1 and bridge2 reset through lvt
transmission gates. bridge3 rises to within 60 mV of the supply at the top codes, where an lvt
PMOS leaks at fast PMOS and 85 C, so it keeps a standard PMOS beside a 4/0.15 lvt NMOS
(doc/notes/trim-bridge-reset-ss-cold.md, trim-bridge-reset-leakage.md).

Unit 3 subtracts the debt that the first integrator holds, so its signed weight must equal
a1 a2. On the first drawing the DAC gate lines of each side crossed only that side's top plate,
and the charge they left there made unit 3 1.24 % weak at tt. The lines now run over both halves
of the block, so their coupling is common mode (doc/notes/unit3-gate-line-coupling.md).

OTA2's switched-capacitor CMFB takes four Cu for each refresh capacitor. The drawn wiring on
their cmc-side plates carries vbn onto cmc every cycle, and with one Cu it held the output
common mode 12 to 17 mV above vcm (doc/notes/ota2-cmfb-offset-extracted.md).

### Comparator

The StrongARM's input pair (lvt 16/0.5) and regenerative pair (4/0.3) are sized for offset.
The previous half-size devices let one whole-circuit mismatch sample decide against u2 at
-10.1 mV (doc/notes/comparator-offset-whole-circuit.md).

### Loop model and SAC logic

model/nuthatch_model.sv is a real-number SystemVerilog model of the loop, stepped once a cycle,
with rtl/sac_ctrl.sv itself as its SAC logic and every block figure taken from block runs at the
same corner and sample. doc/model.md gives its equations, its block runs and the model, trim and
agree benches. benches/logic_tb.sv checks sac_ctrl against its own table of the rule on directed and seeded
random bits, and benches/reset_tb.sv counts outputs that are X or Z after reset in Icarus.
flow/run.sh takes rtl/sac_ctrl.sv through the stock OpenROAD flow on sky130hd and times the
routed netlist with OpenSTA at the slow and fast corners with a 5 % derate.

## Layout

The second integrator is drawn: ota2 and sc2 with its DAC units and both trim banks. Each cell
is a short Magic Tcl script under layout/ that places the kit's devices through
magic::gencell and wires them by hand, with the shapes that both scripts use in
layout/drawing.tcl. `make layout` builds build/layout/ota2.gds and build/layout/sc2.gds, and
`make layout-png` draws the pictures with KLayout (scripts/layout_png.py). No GDS or extraction
is committed.

| Cell | Size | Area | Picture |
|---|---|---|---|
| ota2 | 93.43 x 74.23 um | 6945 um2 | doc/layout-ota2.png |
| sc2 | 265.45 x 170.13 um | 45161 um2 | doc/layout-sc2.png |

In ota2 the input pair and the mirrors are placed in common centroid with dummies. In sc2 the
units of Cs2, Ci2 and the DAC units of both sides form one common-centroid array inside a ring
of dummy units, with a trim bank on either side. The two sides of sc2 are not yet equal in their
coupling to the clock lines, and the trim banks have no dummies; that is open until the
remaining blocks are drawn (G9 in doc/design_review.rst). signoff/integ2.toml judges the two
cells: DRC, LVS, extraction and the row integ2_pm on the extracted netlist. signoff/nuthatch.toml
gives both cells their layouts, so every bench that holds ota2 or sc2, including every
whole-circuit bench, simulates the extracted netlist (capacitance only). What moved from
schematic to extracted is in doc/schematic-to-extracted.md.

## Verification

### Measurements

The measurement code is the Python package nuthatch/, tested under tests/ (pytest). Each
whole-circuit deck writes a per-cycle table, and `python3 -m nuthatch.post` reads the integrator
outputs at 0.45 of each cycle and the bit at 0.75. Besides the bitstream mean it replays the SAC
rule from the bitstream and compares each integrator's step with the loop equations
(loop_step_error); a constant offset of either integrator is fitted and printed apart. That row
is what shows a dead compensation path. Every whole-circuit bench also prints wrong_decisions,
the decisions against the sign of u2 beyond the comparator's 10 mV offset budget plus the
latched bits that change before the next decision, and the decisions_* rows allow none.

The overload bench drives the input at 1.5 of full scale for 16 cycles and then at half scale;
recovery_cycles counts the steps after the overload until both integrators' step errors stay
within 0.5 % of full scale (row overload_recovery, at most 32). The power bench's tone also
prints its loop step error (row power_loop_step_error). The agree bench compares the RMS
second-integrator step against the loop equations on the transistors (agree_step2_loop_error),
which a dead, doubled or sign-flipped unit 3 moves past its limit (tests/test_agree.py).

The ota1, cmloop and noise benches clock both integrators until both CMFBs have settled by
themselves, then stop the clock and hold each phase in turn, so that no node inside the IP is
driven by the bench. The loop gain is taken in the time domain from Tian's two injections in the
held phase (nuthatch/heldloop.py), and the common-mode loops with a probe at each OTA's CMFB
control node (nuthatch/cmloopbench.py). The noise figure is an estimate from .noise and kT/C,
because ngspice's devices are silent in transient; the trim bank's own kT/C is not counted.

The whole-circuit decks force time points in windows that follow the clock phases, since in a
long step ngspice can integrate the StrongARM's regeneration with the wrong sign or tip a
latched stage; doc/forced-time-points.md describes them and their cost. The model, its block
runs and the model, trim and agree benches are in doc/model.md.

### Crossings

Each block's shortest bench was run outside CI at the crossings of supply, temperature and
process (crossings/crossings.toml, `make crossings`, 1.62 V), on the blocks as they then stood:
runs/crossings-2026-12-23.txt (schematic), runs/crossings-2026-12-24.txt (ota2 and sc2
extracted) and runs/crossings-trimcharge-2026-12-24.txt (sc2 with the present bridge resets and
gate lines). The datasheet gives each row's worst crossing. Every row held except OTA1's gain
over its swing at fs_hot (68.6 dB) and ff_hot_low (72.3 dB), unmet after seven recorded sizing
attempts (doc/notes/ota1-gain-fast-pmos-low-supply.md) and listed in signoff/pending.
The ota1 crossings predate OTA1's six-unit CMFB mirror, and the cmloop bench has not been run
at the crossings; both are in the pending row.

### Planted faults

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| unit3_enable_grounded | nuthatch | unit 3's enable tied to vss at the top level | power_loop_step_error |
| ota2_cmfb_crossed_complements | nuthatch | the PMOS halves of OTA2's refresh switches on each other's complement line, in the schematic and the layout | cmfb2_cm_offset |
| sac_cancel_keeps_debt | nuthatch | the SAC logic's cancel branch keeps the debt | logic_bench |
| sc1_sampling_cap_typo | nuthatch | the N-side Cs1 typed 22.2 x 20.2 um, which lowers a1 by 4.5 % against unit 3 | model_sac_off |
| ota2_cap_via_missing | integ2 | a via missing on one of OTA2's capacitors | lvs |
| sc2_bridge_reset_lvt | integ2 | a trim bridge reset drawn as an lvt PMOS | lvs |

Each patch is applied by signoff to a copy of the project, never to the product, and each
fault's row is simulated alone.

### CI

`bash .ci/run` installs what it can (Magic, netgen and KLayout from Debian, the Python packages
of requirements.txt), builds the SAC logic and both layouts from source, runs pytest, prints
signoff/pending and runs `signoff run` on signoff/nuthatch.toml and signoff/integ2.toml.

| Run | Commit | Cores | Wall time | CPU (user and system) | Result |
|---|---|---|---|---|---|
| 39a8d20, 2026-12-25 | 39a8d20 | 8 | 109 min 7 s | 737 min | exit 2, see Status |
| 0584b94, CI service, 2026-12-25 | 0584b94 | not stated | 115 min 15 s | not stated | exit 2, three failing rows and model_sac_levels |
| c28c166, 2026-12-25 | c28c166 | 2 (taskset -c 0,1) | stopped after 49 min | not read | stopped inside dcmean |

A 2-core machine needs about the CPU total over two, far past CI's two hours; the CI time is
listed in signoff/pending (ci-cpu) with the attempts made to cut it.

Earlier runs are in doc/ci-history.md.
