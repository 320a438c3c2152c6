# Trim bridge left off vcm at the end of phase 1 at ss_cold

Each level of the trim bridge (bridge1, bridge2 and bridge3 of both banks) floats in phase 2
and must be back at vcm by the end of phase 1, where its charge is defined for the next
transfer. Each level had a transmission gate to vcm on p1: an lvt NMOS of 0.42/0.15 and a
standard PMOS of 0.42/0.35.

## Failure

At ss_cold the active bank's bridge3 ended every phase 1 30 to 60 mV below vcm, and 1 to 2 mV
remained on bridge1 and bridge2. After a jump from one end code to the other the bank that had
been active still read 18 mV below vcm one cycle later and 12 mV two cycles later. At tt every
level was within a microvolt. These figures come from a transient of the extracted sc2 that
jumps between the end codes, built from the trimcharge deck (ss_cold and tt, 2026-12-24). The
trimcharge bench's row trim_bridge_reset reads 35.9 mV at ss_cold on the old resets, against
its limit of 1 mV (`signoff sim signoff/nuthatch.toml trimcharge --corner ss_cold --samples 0`
in a copy of the project with the resets of commit 6c5d3fd, extracted, 2026-12-24).

## Cause

Near vcm neither device conducts at ss, -40 C and 1.62 V. The PMOS has 0.9 V of gate drive
against a threshold that the body effect raises above that, and the lvt NMOS at the least
length and width has a threshold close to its 0.72 V of gate drive. The lvt NMOS loses most
of it to its short and narrow channel, so a little more length or width helps a lot. These are
the resistances at vcm with 1 mV across, from a DC sweep of single devices in ngspice (combined
kit models, ss, -40 C, 1.62 V, gate fully on):

| Device | At vcm |
|---|---|
| lvt NMOS 0.42/0.15 | 2.8 MOhm |
| lvt NMOS 1/0.15 | 540 kOhm |
| lvt NMOS 4/0.15 | 50 kOhm |
| lvt NMOS 0.42/0.5 | 174 kOhm |
| standard PMOS 0.42/0.35 | 26 MOhm |
| lvt PMOS 0.42/0.35 | 69 kOhm |

With bridge3 at about 1.1 pF the old gate gave a time constant of about 3 us, against a
phase 1 of 954 ns.

That alone would only matter after the bridge had been disturbed, but the bridge is disturbed
every cycle. The resets turn on with p1, and the trim plates return to vrefn only when rest
rises after p1d, about 5 ns later in the bench and 13 ns later from the clock generator. In that gap bridge3 is still up to 0.69 V above vcm, where
the standard PMOS has its full gate drive, and it fell from 0.68 to 0.52 V at ss_cold. When the
plates then fell, it landed 60 mV below vcm, and the weak reset could not bring it back in the
rest of the phase. The charge lost in the gap goes to vcm while the top plate is held at vcm,
so the transfers do not see it, and the trim step rows passed.

## Fix

bridge1 and bridge2 never move more than 0.11 V from vcm, so their reset PMOS are now lvt
devices of the same size. With the gate at the supply in phase 2 they are off by at least
0.6 V. bridge3 rises to within 60 mV of the supply at the top codes, where an lvt PMOS leaked
153 nA at fs, 85 C and 1.62 V (trim-bridge-reset-leakage.md), so its PMOS stays standard and
its lvt NMOS is now 4/0.15. The lengths stay at 0.15 um, because a longer NMOS brings its
stubs within 5 nm of the PMOS stubs of the row beside it in layout/sc2.tcl. The time constants
at ss_cold are now about 14, 26 and 55 ns for bridge1, bridge2 and bridge3.

The 4 um device makes the trim bank's switch row 3.6 um taller and adds a few fF to bridge3,
which lowers the step by about 0.2 %. Most of the change in the trim figures comes from unit 3
itself, which the drawing change of the same day made 1.1 % stronger
(unit3-gate-line-coupling.md). The old trimcharge bench at tt read steps of 0.260 % to
0.282 % and a range of 4.184 % before both changes, and 0.255 % to 0.274 % and 4.106 % after
them (extracted, 2026-12-24).

## Results

The trimcharge bench now jumps from +15.5 to -15.5 and back in its own run, and the row
trim_bridge_reset (every bridge net within 1 mV of vcm at the end of phase 1, in the first
cycle after each jump) reads, extracted, `signoff sim signoff/nuthatch.toml trimcharge
--corner C --samples 0` on 2026-12-24:

| Corner | Bridge reset | Step, least | Step, largest | Smaller range |
|---|---|---|---|---|
| tt | 0.00000007 mV | 0.259 % | 0.276 % | 4.115 % |
| ss_cold | 0.000034 mV | 0.269 % | 0.282 % | 4.214 % |
| ff_hot | 0.0000006 mV | 0.249 % | 0.272 % | 3.992 % |

At the crossings where the lvt reset once leaked (`signoff sim crossings/crossings.toml
trimcharge --corner fs_hot,ff_hot_low --samples 0 -j 2`, runs/crossings-trimcharge-2026-12-24.txt)
the bridge reset reads 0.000016 and 0.000005 mV, the steps 0.249 % to 0.268 % and 0.235 % to
0.281 %, and the smaller range 3.983 % and 4.009 %, so the leak has not come back.
