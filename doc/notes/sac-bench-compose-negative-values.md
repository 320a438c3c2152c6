# SAC logic bench compared against a wrong bit pattern

The first run of benches/saclogic.sp reported 40 failures out of 104 checks, while the enables
on the waveforms followed the debt rule cycle by cycle. The deck listed the decisions as
`compose bits values -1 1 -1 1 ...`, and ngspice reads "1 -1" in that list as one expression, so
the reference pattern came out shorter and full of zeros. Comparisons written without parentheses
(`a lt 1 | b eq c`) also grouped differently than intended.

The deck now lists the decisions as 0 and 1 and maps them to -1 and +1 with `let`, and every
compound condition carries parentheses. It then gives no failures at tt, ss_cold and ff_hot, and a
copy of the logic with en1 inverted on the debt comparison gives 20.
