# layout: DAC units drawn as dummies

After the fields were split, LVS still found topp one capacitor short and a dac12p net with no
capacitor. The script used the code D both for the two dummies inside the middle rows and for
the P-side units 1 and 2 (XCDP), and the later entry of the code table won. Both XCDP units
were drawn as shorted dummies, which LVS drops. The dummy code is now X. Any new code should
be checked against the table before it goes into a row.
