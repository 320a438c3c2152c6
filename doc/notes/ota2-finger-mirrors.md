# ota2: fingered mirrors did not track their reference

With the top sources drawn as one device with nf=8 and the bottom sources with nf=4, the
folded branches carried 1.2 uA instead of the intended 2 uA, and the CMFB had to pull cmc
11 mV (tt) to 31 mV (ss_cold) below vbn, which left the output common mode that far below
vcm. The kit puts a fingered device in a different model bin from a single unit of the same
finger width (a w=4 nf=4 NMOS carries 1.4 uA where four w=1 units carry 2.2 uA), and some
fingered sizes do not load at all (w=6 nf=6 stops on a negative Pclm). Every mirror in ota2
is now built from repeated unit devices (PMOS w=2 l=2, NMOS w=1 l=2), and cmc sits within
2 mV of vbn at tt, ss_cold and ff_hot.
