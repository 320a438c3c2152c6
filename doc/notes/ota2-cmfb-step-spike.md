# cmfb2: the common-mode jump read 82 to 134 mV across corners

With a 0.5 ns step the output common mode showed a spike that lasted under a nanosecond.
In phase 2 each output reaches Cs2 and the DAC capacitors through Ci2 and the top-plate
switches, and the charge spreads to them within about 2 ns, while the common-mode loop itself
recovered in about 5 ns. The peak therefore depended on switch resistance and loop speed and
read 134 mV at ss and 82 mV at ff with the same capacitors. A 15x15 um MIM capacitor on cmc
now slows the common-mode loop to a time constant of about 60 ns (still 1000 times faster
than the 1 mV in 1 us that is needed), and the bench step rises in 10 ns, so the jump is the
charge divided among the real capacitors. It reads 94 to 100 mV over tt, ss and ff.
