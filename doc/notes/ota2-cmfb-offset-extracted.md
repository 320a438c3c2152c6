# Output common mode of OTA2 off by 12 to 17 mV once drawn

With ota2 and sc2 extracted, the start-up bench found no cycle where both integrators' common
modes stayed within 10 mV of vcm at any corner: u2's common mode settled 12.5 mV (tt), 10 to
11 mV (ss_cold) and 15 to 16 mV (ff_hot) above vcm, while u1's held 1 to 5 mV. The cmfb2
bench read the same before its step (12.0, 8.2 and 16.8 mV). On the schematic it read 3.2, 1.0
and 5.9 mV. Extracting sc2 alone left 2.1 mV at tt and extracting ota2 alone gave 12.6 mV, so
the cause was in ota2.

In the switched-capacitor CMFB each refresh capacitor Cs goes across vcm and vbn in phase 2 and
across an output and cmc in phase 1. Any capacitance Cp on its cmc-side plate (sbp, sbn) is
charged to vbn in phase 2 and dumped on cmc in phase 1, so in steady state the output common
mode moves by (Cp/Cs)(vbn - cmc). The drawn sbp and sbn carry about 20 fF each (wiring to cmc,
san, vbn and vss), against 55 fF of Cs at one Cu.

Each refresh capacitor is now four Cu (20 x 5 um). The offset falls to 3.2, 1.8 and 5.6 mV at
tt, ss_cold and ff_hot (cmfb2 bench, extracted, 2026-12-24), and ota2_pm rises to 85.4 deg at
its least. The cell grows from 88.43 to 93.43 um wide. The planted fault
ota2_cmfb_crossed_complements still fails cmfb2_cm_offset, at 469 mV at ss_cold.
