twopole: a linear loop of known gain held still, with Tian's two injections in the time domain
* The forward path is two poles, 20 at 100 kHz (g1 R1, R1 C1) and 10 at 20 MHz (the
* follower and R2 C2). The feedback is Rf into Rin || Cin, about a half, so both sides of the
* break have a finite impedance, which is what the current injection is for. The loop gain
* is worked out in tests/test_heldloop.py.
gfirst a 0 x 0 0.2m
rfirst a 0 100k
cfirst a 0 15.915p
esecond b 0 a 0 10
rsecond b y 1k
csecond y 0 7.9577p
rfeedback y fb 1MEG
vinj inj fb pwl(0 0 1u 0 1.01u 1m)
vprobe inj x 0
iinj 0 inj pwl(0 0 5u 0 5.001u 1u 5.003u 1u 5.004u 0)
rin x 0 1MEG
cin x 0 0.01p
.control
set noaskquit
set width = 400
set height = 10000000
tran 1n 9u 0 2n
let first = floor(length(time) - mean(time ge 0.9e-6)*length(time) + 0.5)
let last = length(time) - 1
let held_time = time[first,last]
let held_fb = v(fb)[first,last]
let held_fw = v(x)[first,last]
let held_ifb = i(vinj)[first,last]
let held_ifw = i(vprobe)[first,last]
echo "held window still 1e-6 5e-6 9e-6"
echo "held table"
print held_time held_fb held_fw held_ifb held_ifw
echo "held table end"
.endc
.end
