# Trim step collapsing at the top codes when hot with fast PMOS

At the crossings with fast PMOS at 85 C and 1.62 V (fs_hot and ff_hot_low, low R and C), the
trimcharge bench on the Cu-unit trim bank read a least step of 0.068 % and 0.114 % and a range
of ±3.63 % and ±3.89 %, against 0.19 % and 3.9 %. The steps shrank from code 11 up, 0.27, 0.24,
0.21, 0.16, 0.11 and 0.07 %, while every other crossing and corner held 0.27 to 0.28 %.

At the largest code the trim plates lift bridge3 from vcm to about 1.56 V, within 60 mV of the
supply. Its reset PMOS was an lvt device with its gate at the supply in phase 2, so it was off
by only 60 mV of gate drive, and at fast PMOS and 85 C its threshold is low enough that it
conducted: bridge3 fell from 1.561 to 1.490 V over phase 2, and that charge never reached the top
plate.

The three bridge resets now use standard-threshold PMOS (same size). With the change, fs_hot
reads a least step of 0.272 % and a range of ±4.24 %, and ff_hot_low 0.273 % and ±4.24 %; tt
and ss_cold are unchanged at 0.276 and 0.278 % (signoff sim crossings/crossings.toml
trimcharge, schematic, runs/crossings-trimcharge-2026-12-23.txt).

## Later

The lvt NMOS beside each standard PMOS did not reset the bridge within a phase at ss_cold, where
it measures 2.8 MOhm at vcm, and bridge3 ended phase 1 up to 60 mV below vcm. bridge1 and
bridge2, which never come near the supply, now have lvt PMOS again, and bridge3 keeps its
standard PMOS beside a 4 um lvt NMOS (trim-bridge-reset-ss-cold.md).
