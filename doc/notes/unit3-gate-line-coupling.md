# Unit 3 weak on the extracted sc2

Unit 3 of the second integrator's DAC subtracts the debt that the first integrator holds, so its
signed weight must equal a1 a2, half that of units 1 and 2 together. The model bench takes the
three from its block runs (a1 from sc1's capacitors at the corner, a2, units12 and unit3 from
benches/unitcharge.sp). We judge unit 3 by |unit3 / (a1 a2) - 1|.

## Failure

On the extracted sc2 unit 3 read 1.24 % below a1 a2 at tt, 0.96 % at ss_cold and 1.53 % at
ff_hot in the CI model bench, while units 1 and 2 were within 0.2 % of 2 a1 a2. In the model
this cost up to 3 dB of SNDR with SAC at middle levels. At tt (`signoff sim
signoff/nuthatch.toml model --corner tt --samples 0`, commit 6c5d3fd, 2026-12-24, extracted)
the block runs gave:

| Figure | Value |
|---|---|
| a1 | 0.250000 |
| a2 | 0.248973 |
| units12 | 0.124385, -0.08 % from 2 a1 a2 |
| unit3 | 0.061472, -1.24 % from a1 a2 |

The same unitcharge deck on the schematic netlists read unit 3 at +0.04 % and units 1 and 2 at
+0.02 %, so the layout was the cause. Unit 3's signed charge was the same at all four trim
levels to 1 uV of u2, so the trim bank's load on the top plate was not.

## Cause

The gate lines of the DAC switches (up3, dp3, un3 and dn3 for unit 3, up12, dp12, un12 and dn12
for units 1 and 2) swing the whole supply in phase 2, while the top plate is on the summing
node. Which of them swing depends on the sign. For e = +1, up3 falls and dn3 rises, and for
e = -1, un3 falls and dp3 rises. Each P-side line crossed the tracks and switch stubs of topp
and sump on its way to the P field, and each N-side line those of topn and sumn, at 0.13 to
0.16 fF a net. The charge on the summing node cancels, because the line swings back after p2d
falls while that node is still on Ci2. The top plate has left the summing node by then, so
its charge stays. Each line thus took about 0.25 fC from the 23 fC that unit 3 moves on its
side, 1.1 % in all. Units 1 and 2 carry twice the charge for the same crossings, so they lost
half as much, and a larger share of wiring between their plates and the top plate hid that.

The loss follows the supply against a DAC swing set by the references, which is why it read
0.96 % at 1.62 V and 1.53 % at 1.98 V. Removing the 17 couplings between these lines and the
top plates and summing nodes from a copy of the extracted netlist brought unit 3 to -0.08 % and
units 1 and 2 to +0.45 % at tt.

## Fix

In layout/sc2.tcl the eight gate lines each take a slot of their own at the top of the main
switch channel and run over both halves of the block, into the far field as far as the mirror
of their own track. Each now crosses topp and sump exactly as it crosses topn and sumn, so its
charge reaches both sides alike and is common mode, and up3 and dn3 (or un3 and dp3) swing
opposite ways at the same edge, so even that cancels. The extracted couplings of each line to
the four nets are now within 0.03 fF of each other. The four extra slots make sc2 3.2 um taller
(265.45 x 170.13 um). No circuit change was needed.

A fixed capacitor added to unit 3 would not have done, because the loss follows the supply and
the kit's MIM corner moves a capacitor smaller than Cu (trim-step-follows-mim-corner.md).

Unit 3 is now 1.1 % stronger, so the trim steps and range, which are given in % of its charge,
are about 1.1 % smaller.

## Results

Extracted, `signoff sim signoff/nuthatch.toml model --corner C --samples 0`, 2026-12-24:

| Corner | a1 | a2 | units12 | unit3 | unit3 / (a1 a2) - 1 | units12 / (2 a1 a2) - 1 |
|---|---|---|---|---|---|---|
| tt | 0.250000 | 0.248862 | 0.125016 | 0.062158 | -0.09 % | +0.47 % |
| ss_cold | 0.250000 | 0.248789 | 0.124915 | 0.062151 | -0.07 % | +0.42 % |
| ff_hot | 0.250000 | 0.248722 | 0.125070 | 0.062123 | -0.09 % | +0.57 % |

In the same runs the model's SNDR with SAC off less SNDR with SAC on reads 0.26, 0.11 and
0.12 dB, against 0.43, 0.08 and 0.64 dB in the CI run of b915ae4.
