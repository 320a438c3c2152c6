# Noise deck: operating point of the held first integrator

ngspice's .noise needs an operating point, and OTA1's CMFB holds its control node by charge
alone, so the servo that the noise deck used to hold it with had to go
(doc/notes/ota1-bench-held-phase.md). The deck now clocks the two integrators for nine cycles
and writes every node's level with the clock stopped. noisebench starts the held circuit from
those levels (.ic) and takes its operating point as a 0.6 us transient from there (optran).

That transient starts every transistor's charge from zero, and the step in charge onto the
control node moved the held output common mode 170 mV above the clocked one (1.072 V against
0.901 V at tt, 2026-12-24). The output common mode falls by about 0.67 V per volt of the control
node's start, so noisebench moves the start by secant steps until the held common mode is within
2 mV of the clocked one. At tt it lands 0.3 mV away after one step, at ff_hot 3.5 mV after one
step and within 2 mV after the second.

The held configuration had to change. With reset in phase 1, as unity feedback through the IP's
own switches, and with reset in phase 2, the move of the start that the correction needs (0.17
and 0.25 V) throws OTA1 into its reset latch on the way: outputs low, inputs low through the
reset switches, the pair off (output common mode 0.32 V and 0.30 V). Phase 1 without reset
stays linear only to about 0.15 V. Phase 2 without reset, the integrating configuration, stays
linear beyond the 0.25 V it needs, so the deck holds phase 2 with the first-stage DAC idle.

In phase 2 the outputs carry the summing nodes' noise times 1/beta, and the noise that phase 2
leaves in Cs1's charge is the summing nodes', so the deck now takes its closed-loop noise there
(v(sump, sumn)). In the old deck, with a wire for the feedback, the two were the same node.

Figures of `signoff sim signoff/nuthatch.toml noise --samples 0` on 2026-12-24 before OTA1's
CMFB mirror changed (OTA1 and sc1 schematic, sc2 and OTA2 extracted), against the old deck:

| Corner | OTA1 in band | OTA1 sampled | Total | Old total |
|---|---|---|---|---|
| tt | 5.48 uV | 23.52 uV | 28.41 uV | 26.7 uV |
| ff_hot | 6.00 uV | 26.33 uV | 32.13 uV | 31.5 uV |

The in-band term is the old one to 0.01 uV. The sampled term grew by 10 % at tt: the old deck
put unity feedback and a lumped 0.2 pF on the outputs, where the held phase has the integrating
capacitors, Cs1 on the summing nodes and the second integrator behind the outputs.
