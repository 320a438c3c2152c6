# trimcharge in one transient

The trimcharge bench gives the trim rows (trim_step_min, trim_step_max, trim_range) and
trim_bridge_reset. It ran 33 transients of 4.5 us at each corner, one for each trim code and one
with en3 low, each with its own operating point and two transfers (e = v = +1, then -1). A
code's even charge was the mean of its two steps of u2 less that of the en3-low run. That cost
about 20 CPU minutes over the three corners in CI, and 511 s of user time at tt with the
machine at a load of about two (`/usr/bin/time signoff sim signoff/nuthatch.toml trimcharge
--corner tt --samples 0`, bench of commit 6c5d3fd on the current extracted sc2, 2026-12-24).

The bench is now one transient of 42 transfers, one a cycle, with the sign alternating and the
code set in the phase 1 before each transfer. The first pair settles the circuit. The codes
-15.5, -0.5, +0.5 and +15.5 take both signs and give their even and signed charge directly. Every
other code takes one transfer, and its even charge is its step less its sign times the signed
charge, taken as linear between the pairs on its side of zero. Two more transfers jump from
one end code to the other and back for the bridge reset row, and the last two have en3 low.

## Failures on the way

A first version read its first pair straight after the operating point. That pair's signed
charge was 22 uV of u2 away from the later pairs, which agreed within 5 uV, and its even charge
30 uV away. The end code -15.5 read -4.226 % against -4.154 % from the old bench, and the single
codes on the negative side zigzagged by up to ±0.09 % between neighbours. A settling pair now
comes first.

At reltol=1e-4, single transfers at ff_hot came out up to 77 uV of u2 wrong (0.15 % of unit 3's
charge), so the steps read 0.068 % to 0.448 %. The old bench had the same scatter but averaged
each code over two transfers, and took its ±0.01 % for the bench's resolution. With
reltol=5e-5 the steps still read 0.221 % to 0.295 % at ff_hot, and with reltol=2e-5 they read
0.249 % to 0.272 %, while the old bench on the same netlist read 0.236 % to 0.285 %. The bench
now runs at reltol=2e-5.

A version with 38 transfers, pairs at the end codes only, zigzagged by up to ±0.07 % at tt. The
signed charge follows the level of u2, which wanders with the even charge that accumulates over
the run, so it is not linear over the whole ladder. The pairs at ±0.5 keep it.

## Results

User time of the bench at tt, extracted sc2, 2026-12-24, as `/usr/bin/time signoff sim
signoff/nuthatch.toml trimcharge --corner C --samples 0` (the machine's load varied between the
runs by a few tens of seconds):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| 33 transients (commit 6c5d3fd) | 511 s | | |
| One transient of 42 transfers | 399 s | 425 s | 406 s |

The figures agree with those of the old bench on the same netlist at tt within the old bench's
scatter: steps 0.259 % to 0.276 % against 0.255 % to 0.274 %, and a range of -4.166 % and
+4.115 % against -4.154 % and +4.106 %.
