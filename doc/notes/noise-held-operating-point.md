# Noise deck: operating point of the held first integrator

ngspice's .noise needs an operating point, and OTA1's CMFB holds its control node by charge
alone, so the servo that the noise deck used to hold it with had to go
(doc/notes/ota1-bench-held-phase.md). The deck now clocks the two integrators for nine cycles
and writes every node's level with the clock stopped. noisebench starts the held circuit from
those levels (.ic) and takes its operating point as a 0.6 us transient from there (optran).

That transient starts every transistor's charge from zero, and the step in charge onto the
control node moves the held output common mode far above the clocked one. With OTA1's CMFB
mirror of six units it read 1.334 V against 0.903 V clocked at tt and 1.283 V against 0.905 V
at ss_cold. noisebench therefore moves the control node's start until the held common mode is
within 2 mV of the clocked one. The start has to rise by 1.11 V at tt and 0.84 V at ss_cold,
yet the control node ends the transient within 30 mV of its clocked level (0.659 V against
0.660 V at tt), because most of the added charge goes into the gates the transient builds up.
OTA2's control node takes the same step (its outputs sit near 1.26 V), which does not matter
here because sc2 parts OTA1's outputs from OTA2 in phase 2.

The first search took secant steps from a probe 50 mV above the clocked start, and it failed
at ss_cold. The held common mode falls by only 0.39 V per volt of the start on the way, then
by about 10 V per volt across the last 10 mV, so the secant steps fell short and the run ended
1.054 V against 0.905 V. noisebench now brackets the crossing by steps of a typical slope of
0.45 V per volt, then closes it by regula falsi with the Illinois halving, in at most 14 runs.
It took 4 held runs at tt and 6 at ss_cold.

The held configuration had to change too. With reset in phase 1, as unity feedback through the
IP's own switches, and with reset in phase 2, the move of the start throws OTA1 into its reset
latch on the way: outputs low, inputs low through the reset switches, the pair off (output
common mode 0.32 V and 0.30 V). Phase 1 without reset stays linear only to about 0.15 V. Phase 2
without reset, the integrating configuration, stays linear over the whole move, so the deck
holds phase 2 with the first-stage DAC idle.

The noise that phase 2 leaves in Cs1's charge is the one across Cs1. OTA1 reaches it through
the top plates, which the phase 2 switches join to the summing nodes, while the DAC's switches
hold the bottom plates, so the deck takes its closed-loop noise across the top plates
(v(xsc1.topp, xsc1.topn)). The summing nodes themselves carry OTA1's output noise above 100
MHz through the integrating capacitors, and that part does not pass the switches' RC. The
whole circuit's noise there also holds the switches' thermal noise, which the kT/C terms
already count, so noisebench keeps the share of OTA1's own devices (ngspice keeps each device's
share when the noise run has a summary point). At tt the sampled term reads 23.1 uV for every
device across the summing nodes, 20.3 uV for OTA1's devices there, and 18.5 uV for OTA1's
devices across the top plates.

Figures of `signoff sim signoff/nuthatch.toml noise --corner CORNER --samples 0` on 2026-12-24
with OTA1's CMFB mirror of six units (OTA1 and sc1 schematic, sc2 and OTA2 extracted), against
the old deck in the README's table:

| Corner | OTA1 in band | OTA1 sampled | Total | Old total |
|---|---|---|---|---|
| tt | 5.48 uV | 18.53 uV | 24.44 uV | 26.7 uV |
| ss_cold | 4.54 uV | 15.49 uV | 20.36 uV | 22.1 uV |
| ff_hot | 6.00 uV | 21.70 uV | 28.47 uV | 31.5 uV |

The in-band term is the old one to 0.01 uV at tt. The old deck read the sampled term at
OTA1's output with unity feedback and a lumped 0.2 pF (21.43 uV at tt), where the held phase
has the integrating capacitors, Cs1 and its switches on the summing nodes and the second
integrator behind the outputs. The old deck on the new OTA1 read 22.0 uV at ss_cold
(scratch run of the old noisebench, 2026-12-24), so the move comes from the deck, not from
the change of OTA1.
