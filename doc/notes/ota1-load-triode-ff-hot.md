# OTA1 loads near triode at ff_hot

With lvt PMOS loads of 13/8 (W/L = 1.6), a hand gain check of one half of ota1 read a
first-stage gain of 32.5 dB at ff_hot and +0.41 V, against 44.8 dB at ss_cold. The loads see
only the second stage's Vsg across them, which is 0.37 to 0.44 V at ff_hot, while their Vdsat
was 0.39 V, so their output conductance rose about tenfold.

The loads are now 26/4 (W/L = 6.5, Vdsat 0.22 V at ff_hot) and the second stage 40/2. A wider
second stage would lower its Vdsat at the top of the swing at ss_cold but would also lower
its Vsg and push the loads back toward triode at ff_hot, so W/L = 20 is the compromise. The
NMOS mirrors went to L = 4 for output resistance and ratio accuracy.
