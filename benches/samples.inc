* Per-cycle table of the whole-circuit benches, read by python3 -m nuthatch.post
.save v(bit) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(vinp) v(vinn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
linearize v(bit) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(vinp) v(vinn)
let bit = v(bit)
let u1p = v(xdut.u1p)
let u1n = v(xdut.u1n)
let u2p = v(xdut.u2p)
let u2n = v(xdut.u2n)
let inp = v(vinp)
let inn = v(vinn)
wrdata samples.txt bit u1p u1n u2p u2n inp inn
.endc
