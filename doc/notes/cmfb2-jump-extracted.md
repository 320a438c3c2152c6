# cmfb2: jump under 90 mV at ff_hot with ota2 extracted

With the extracted ota2 in place of its schematic (a copy of signoff/nuthatch.toml that gives
ota2 its layout), cmfb2 at ff_hot printed jump_mv = 89.48, under the 90 mV floor of the
cmfb2_jump row (93.4 on the schematic). tt gave 94.49 (98.15 on the schematic). The bench
couples a 1 V step into both outputs through two 4.6 x 4.6 um MIM capacitors, and the jump is
their share of the outputs' whole common-mode capacitance, about 460 fF. The drawn wiring adds
about 27 fF to each output, which is 4 to 5 % of the jump. The settling figure is unaffected
(settle_mv 0.0037 at both corners).

Reordering the buses and moving CCP and CCN next to the output buses took off only 1 to 3 fF
(89.18 became 89.48). The wiring to sc2 will add more once sc2 is drawn. The step capacitors of
benches/cmfb2.sp are sized for the old estimates. They must be resized for the drawn loads
before ota2's layout key goes into signoff/nuthatch.toml, and this is not done yet.
