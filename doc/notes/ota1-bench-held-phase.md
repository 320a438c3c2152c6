# ota1 bench: no operating point holds the CMFB's charge

OTA1's switched-capacitor CMFB holds its control node by charge alone. A DC operating point
puts such a node where its junction leakage balances, and the output common mode hangs on it
with a gain of several thousand, so every operating point of OTA1 needs something to hold the
node. The bench used to hold it with a servo (an E source through 1 GH) and OTA2's input with
100 kOhm to vcm. Both were stand-ins for the IP, so the bench had to go.

We tried to carry the state of a clocked transient into the ac run, and it cannot be done in
ngspice 45. Every analysis command sets the circuit up afresh, so nothing of a transient
survives into a later op or ac except initial conditions. An operating point found by a
transient (optran) starts from the .ic levels but with every transistor's charge at zero, and
the step in charge moved the output common mode by 130 to 170 mV on the way (tt, 2026-12-24,
scratch decks). `tran uic` from the same levels kept the state to 2 mV, but no ac analysis can
follow it.

So the bench now measures in the time domain. It clocks both integrators for nine cycles from
power-up, in which both CMFBs settle by themselves, stops the clock and holds each
configuration in turn (benches/held.inc). In each held configuration a 1 mV step of Tian's
series source and a 2 fC pulse of the shunt source give the two responses, and
nuthatch/heldloop.py takes their Fourier transforms (exactly, for the piecewise-linear
samples) and forms the loop gain. A held phase is linear and time-invariant around the state
that the clock left, so this is the loop gain that the clocked circuit has in that phase. The
DC gain over the swing comes from the same run, as the change of the output difference over
the change of the OTA's input difference between s - 20 mV and s + 20 mV, with the input
difference read through a sense source of gain 1e4.

Against the old bench, at tt before OTA1 was changed (`signoff sim signoff/nuthatch.toml ota1
--corner tt --samples 0`, 2026-12-24, OTA1 and sc1 schematic, sc2 and OTA2 extracted):

| Figure | Old bench | Held phases |
|---|---|---|
| Phase margin, phase 1 / phase 2 / reset | 97.9 / 92.0 / 86.0 deg | 97.3 / 92.0 / 86.0 deg |
| Crossover in phase 2 | 3.209 MHz | 3.211 MHz |
| Least DC gain over ±0.41 V / at mid swing | 80.99 / 81.98 dB | 80.96 / 81.98 dB |
| Tail margin | 167.0 mV | 167.8 mV |

On tests/cases/twopole.sp, a linear loop of known gain, the method reads the phase margin to
0.04 deg and the crossover to 0.01 %.

Two things failed on the way. With a 10 ns limit on the time step the margins agree with a 2 ns
limit to 0.1 deg, and with 30 ns they moved by 0.5 deg, so the decks keep 10 ns. The first
gain sweep took s ± 5 mV and read 0.8 us after each step: the gain scattered by ±0.5 dB from
point to point, because the settling tail after a step of the swing is slow at the microvolt
level at the OTA's input. Steps of ± 20 mV, 1.5 us after the move to a new swing and 1 us
after the small step, and an RC of 20 ns after the sense source, made the curve smooth and
symmetric to 0.01 dB.

The clocked run must leave OTA1's output common mode within 30 mV of vcm and moving less than
5 mV over its last two cycles, or nuthatch.heldloop gives no figure. At tt it moves about 1 mV.
