# cmfb2: jump out of its window once ota2 and sc2 were drawn

The cmfb2 bench couples a 1 V step into both outputs of the second integrator through two equal
MIM capacitors, and the jump is their share of the outputs' whole common-mode capacitance. With
ota2 extracted, ff_hot read 89.5 mV against the 90 mV floor of cmfb2_jump. With sc2 drawn too,
each output carries about 143 fF of extracted wiring and plate capacitance, and the jump read
76.6, 86.9 and 70.9 mV at tt, ss_cold and ff_hot (2026-12-24, signoff sim, extracted). Between
ss_cold and ff_hot the load moves by 23 %, more than the 90 to 110 mV window, so no fixed step
capacitor can serve every corner. Larger step capacitors would also load the OTA beyond what
the modulator gives it.

The bench now runs twice. The first run stops just after the step and reads the jump that 1 V
makes, and the second scales the step to give 100 mV. A step that would need more than 2 V
means that it reaches the outputs through less than their real load (through off switches,
say), and the bench then prints no figure. The jump now reads 99.65 to 100.0 mV and settle_mv
0.0059 to 0.0083 mV over the three corners, extracted.

Since the step is scaled, a CMFB that holds the outputs resistively near vcm can still pass
the settling row. The planted fault ota2_cmfb_crossed_complements does that: settle_mv stays at
0.93 mV or below, while the output common mode sits 143 mV above vcm at ss_cold. The new row
cmfb2_cm_offset holds the common mode before the step within 30 mV of vcm and catches it. On
the drawn design it read 8.2 to 16.8 mV, and 1.8 to 5.6 mV once the refresh capacitors grew
(ota2-cmfb-offset-extracted.md).
