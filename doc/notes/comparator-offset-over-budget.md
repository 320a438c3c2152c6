# Comparator offset above its budget with small devices

With the lvt input pair at 4/0.3 and the regenerative pair at 1/0.15, eight fixed-seed mismatch
samples of the comparator bench at tt gave offsets from -7.4 mV to +13.6 mV (7.5 mV rms), and
three of the eight were past the 10 mV budget. Doubling the input pair alone (8/0.5) left
6 mV rms, and enlarging only the regenerative pair (2/0.3) left 7.4 mV rms, so both parts of the
stage contribute.

Both are now enlarged: input pair 8/0.5 and regenerative pair 2/0.3. The same eight seeds give
-9.1 mV to +5.2 mV (4.3 mV rms). The delay grew from 0.82 ns to 0.98 ns at tt and is 1.54 ns at
ss_cold. Each input now loads the second OTA with about 25 fF more, which the ota2 bench sees
because it uses this comparator as its load.
