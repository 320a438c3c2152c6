# ota2: phase margin near 60 deg in phase 1 at ss_cold

The first loop-gain run (benches/ota2.sp, ss at 1.62 V and -40 C) gave 60.5 deg in phase 1
and 66 deg at tt, with crossover near 70 MHz. In phase 1 the feedback factor is 0.94 and the
only load is the comparator, so the crossover was high, while the folding nodes carried a
large top source and only 1.2 uA of cascode current, which put their pole close to the
crossover. The tail was cut to 3 uA, the top sources set to 4 uA a side, so that each folded
branch carries about 2.5 uA, and the CMFB refresh capacitors grew from 3x3 to 5x5 um (they sit
on the outputs in phase 1). With the capacitor on cmc added for the CMFB, the least margin
is now above 80 deg at tt, ss_cold and ff_hot, with crossover near 35 MHz.
