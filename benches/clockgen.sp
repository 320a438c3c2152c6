clockgen: phase timing, non-overlap and strobe with the real line loads
.include $ROOT/circuits/clockgen.spice
.include $ROOT/circuits/comparator.spice

* switch gates and wire of one phase line
* Drains and sources sit at vcm, as the integrator switches do. 20 um of NMOS or 40 um of
* PMOS gate is a little more than sc1, sc2 and the OTA switches put on any one line.
.subckt nline_load line mid vss
xm1 mid line mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 mid line mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3 mid line mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4 mid line mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwire line vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
.ends nline_load

.subckt pline_load line mid vdd
xm1 mid line mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 mid line mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 mid line mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 mid line mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwire line 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
.ends pline_load

* supply and mid-rail
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
vmid mid_s 0 0.9
rmid mid_s mid 100

* sampling clock as in the whole-circuit benches
vclock clock_s 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclock clock_s clock_in 200
xclockbuffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

xdut clk p1 p1b p1d p1db p2 p2b p2d p2db strobe lclk vdd 0 clockgen

* phase line loads
xload1 p1 mid 0 nline_load
xload1d p1d mid 0 nline_load
xload2 p2 mid 0 nline_load
xload2d p2d mid 0 nline_load
xload1b p1b mid vdd pline_load
xload1db p1db mid vdd pline_load
xload2b p2b mid vdd pline_load
xload2db p2db mid vdd pline_load

* strobe into the comparator, lclk into the logic's input buffer
vinp inp_s 0 0.905
rinp inp_s inp 2k
vinn inn_s 0 0.895
rinn inn_s inn 2k
xcompare inp inn strobe bit bitb vdd 0 comparator
xcbit bit 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcbitb bitb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlogicinput lclk 0 0 vdd vdd lclk_logic sky130_fd_sc_hd__buf_2
xclkwire lclk 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(strobe) v(lclk) v(vdd)
* 100 ps steps at most, since the strobe lead and the line edges are a few hundred ps
* At tt, 50 ps steps moved no edge time by more than 0.03 ns and took twice the CPU.
tran 0.05n 6.2u 0 0.1n

* edges of the cycle that starts near 4 us
* Switches count as off below 10% of the supply (NMOS gate) or above 90% (PMOS gate),
* and as starting to conduct past the same levels.
let supply = v(vdd)[0]
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply
let start = -1
let p1_rise = -1
let p1_fall = -1
let p1d_rise = -1
let p1d_fall = -1
let p2_rise = -1
let p2_fall = -1
let p2d_rise = -1
let p2d_fall = -1
let strobe_rise = -1
let strobe_fall = -1
let lclk_rise = -1
let next_p1_rise = -1
let end1_n = -1
let end1_p = -1
let begin2_n = -1
let begin2_p = -1
let end2_n = -1
let end2_p = -1
let begin1_n = -1
let begin1_p = -1
let p1b_fall = -1
let p1db_rise = -1
let p2b_rise = -1
let p2db_fall = -1
meas tran start when v(clk)=$&half rise=1 td=3.9u
meas tran p1_rise when v(p1)=$&half rise=1 td=3.9u
meas tran p1_fall when v(p1)=$&half fall=1 td=4.5u
meas tran p1d_rise when v(p1d)=$&half rise=1 td=3.9u
meas tran p1d_fall when v(p1d)=$&half fall=1 td=4.5u
meas tran p2_rise when v(p2)=$&half rise=1 td=4.5u
meas tran p2_fall when v(p2)=$&half fall=1 td=5.5u
meas tran p2d_rise when v(p2d)=$&half rise=1 td=4.5u
meas tran p2d_fall when v(p2d)=$&half fall=1 td=5.5u
meas tran strobe_rise when v(strobe)=$&half rise=1 td=4.5u
meas tran strobe_fall when v(strobe)=$&half fall=1 td=5.5u
meas tran lclk_rise when v(lclk)=$&half rise=1 td=3.9u
meas tran next_p1_rise when v(p1)=$&half rise=1 td=5.9u
meas tran p1b_fall when v(p1b)=$&half fall=1 td=3.9u
meas tran p1db_rise when v(p1db)=$&half rise=1 td=4.5u
meas tran p2b_rise when v(p2b)=$&half rise=1 td=5.5u
meas tran p2db_fall when v(p2db)=$&half fall=1 td=4.5u
meas tran end1_n when v(p1d)=$&low fall=1 td=4.5u
meas tran end1_p when v(p1db)=$&high rise=1 td=4.5u
meas tran begin2_n when v(p2)=$&low rise=1 td=4.5u
meas tran begin2_p when v(p2b)=$&high fall=1 td=4.5u
meas tran end2_n when v(p2d)=$&low fall=1 td=5.5u
meas tran end2_p when v(p2db)=$&high rise=1 td=5.5u
meas tran begin1_n when v(p1)=$&low rise=1 td=5.9u
meas tran begin1_p when v(p1b)=$&high fall=1 td=5.9u

let edges = vector(25)
let edges[0] = start
let edges[1] = p1_rise
let edges[2] = p1_fall
let edges[3] = p1d_rise
let edges[4] = p1d_fall
let edges[5] = p2_rise
let edges[6] = p2_fall
let edges[7] = p2d_rise
let edges[8] = p2d_fall
let edges[9] = strobe_rise
let edges[10] = strobe_fall
let edges[11] = lclk_rise
let edges[12] = next_p1_rise
let edges[13] = end1_n
let edges[14] = end1_p
let edges[15] = begin2_n
let edges[16] = begin2_p
let edges[17] = end2_n
let edges[18] = end2_p
let edges[19] = begin1_n
let edges[20] = begin1_p
let edges[21] = p1b_fall
let edges[22] = p1db_rise
let edges[23] = p2b_rise
let edges[24] = p2db_fall
if vecmin(edges) lt 0
  echo "clockgen: an edge was not found, no figures"
  quit 1
end

* 10-90% rise and fall times of the same cycle
let p1_tr = -1
let p1_tf = -1
let p1b_tr = -1
let p1b_tf = -1
let p1d_tr = -1
let p1d_tf = -1
let p1db_tr = -1
let p1db_tf = -1
let p2_tr = -1
let p2_tf = -1
let p2b_tr = -1
let p2b_tf = -1
let p2d_tr = -1
let p2d_tf = -1
let p2db_tr = -1
let p2db_tf = -1
let strobe_tr = -1
let strobe_tf = -1
let lclk_tr = -1
let lclk_tf = -1
meas tran p1_tr trig v(p1) val=$&low rise=1 td=3.9u targ v(p1) val=$&high rise=1 td=3.9u
meas tran p1_tf trig v(p1) val=$&high fall=1 td=4.5u targ v(p1) val=$&low fall=1 td=4.5u
meas tran p1b_tr trig v(p1b) val=$&low rise=1 td=4.5u targ v(p1b) val=$&high rise=1 td=4.5u
meas tran p1b_tf trig v(p1b) val=$&high fall=1 td=3.9u targ v(p1b) val=$&low fall=1 td=3.9u
meas tran p1d_tr trig v(p1d) val=$&low rise=1 td=3.9u targ v(p1d) val=$&high rise=1 td=3.9u
meas tran p1d_tf trig v(p1d) val=$&high fall=1 td=4.5u targ v(p1d) val=$&low fall=1 td=4.5u
meas tran p1db_tr trig v(p1db) val=$&low rise=1 td=4.5u targ v(p1db) val=$&high rise=1 td=4.5u
meas tran p1db_tf trig v(p1db) val=$&high fall=1 td=3.9u targ v(p1db) val=$&low fall=1 td=3.9u
meas tran p2_tr trig v(p2) val=$&low rise=1 td=4.5u targ v(p2) val=$&high rise=1 td=4.5u
meas tran p2_tf trig v(p2) val=$&high fall=1 td=5.5u targ v(p2) val=$&low fall=1 td=5.5u
meas tran p2b_tr trig v(p2b) val=$&low rise=1 td=5.5u targ v(p2b) val=$&high rise=1 td=5.5u
meas tran p2b_tf trig v(p2b) val=$&high fall=1 td=4.5u targ v(p2b) val=$&low fall=1 td=4.5u
meas tran p2d_tr trig v(p2d) val=$&low rise=1 td=4.5u targ v(p2d) val=$&high rise=1 td=4.5u
meas tran p2d_tf trig v(p2d) val=$&high fall=1 td=5.5u targ v(p2d) val=$&low fall=1 td=5.5u
meas tran p2db_tr trig v(p2db) val=$&low rise=1 td=5.5u targ v(p2db) val=$&high rise=1 td=5.5u
meas tran p2db_tf trig v(p2db) val=$&high fall=1 td=4.5u targ v(p2db) val=$&low fall=1 td=4.5u
meas tran strobe_tr trig v(strobe) val=$&low rise=1 td=4.5u targ v(strobe) val=$&high rise=1 td=4.5u
meas tran strobe_tf trig v(strobe) val=$&high fall=1 td=5.5u targ v(strobe) val=$&low fall=1 td=5.5u
meas tran lclk_tr trig v(lclk) val=$&low rise=1 td=3.9u targ v(lclk) val=$&high rise=1 td=3.9u
meas tran lclk_tf trig v(lclk) val=$&high fall=1 td=4.5u targ v(lclk) val=$&low fall=1 td=4.5u
let phase_edges = vector(16)
let logic_edges = vector(4)
let phase_edges[0] = p1_tr
let phase_edges[1] = p1_tf
let phase_edges[2] = p1b_tr
let phase_edges[3] = p1b_tf
let phase_edges[4] = p1d_tr
let phase_edges[5] = p1d_tf
let phase_edges[6] = p1db_tr
let phase_edges[7] = p1db_tf
let phase_edges[8] = p2_tr
let phase_edges[9] = p2_tf
let phase_edges[10] = p2b_tr
let phase_edges[11] = p2b_tf
let phase_edges[12] = p2d_tr
let phase_edges[13] = p2d_tf
let phase_edges[14] = p2db_tr
let phase_edges[15] = p2db_tf
let logic_edges[0] = strobe_tr
let logic_edges[1] = strobe_tf
let logic_edges[2] = lclk_tr
let logic_edges[3] = lclk_tf
if vecmin(phase_edges) le 0 | vecmin(logic_edges) le 0
  echo "clockgen: a transition was not found, no figures"
  quit 1
end

* figures
* ngspice's min and max take one vector, so the pairs use abs
let end1 = (end1_n + end1_p + abs(end1_n - end1_p))/2
let begin2 = (begin2_n + begin2_p - abs(begin2_n - begin2_p))/2
let end2 = (end2_n + end2_p + abs(end2_n - end2_p))/2
let begin1 = (begin1_n + begin1_p - abs(begin1_n - begin1_p))/2
let gap12_ns = (begin2 - end1)*1e9
let gap21_ns = (begin1 - end2)*1e9
let nonoverlap_ns = (gap12_ns + gap21_ns - abs(gap12_ns - gap21_ns))/2
let p2d_delay_ns = (p2d_rise - p1d_fall)*1e9
let strobe_lead_ns = (strobe_rise - p1_fall)*1e9
let skew = vector(4)
let skew[0] = abs(p1b_fall - p1_rise)
let skew[1] = abs(p1db_rise - p1d_fall)
let skew[2] = abs(p2b_rise - p2_fall)
let skew[3] = abs(p2db_fall - p2d_rise)
let complement_skew_ns = vecmax(skew)*1e9
let phase_edge_ns = vecmax(phase_edges)*1e9
let logic_edge_ns = vecmax(logic_edges)*1e9

* lclk must rise at the start of phase 1, while the comparator is precharging
let lclk_ok = 0
if abs(lclk_rise - p1_rise) lt 5n & lclk_rise gt strobe_fall - 2u & lclk_rise lt strobe_rise
  let lclk_ok = 1
end

let p1_rise_ns = (p1_rise - start)*1e9
let p1_fall_ns = (p1_fall - start)*1e9
let p1d_rise_ns = (p1d_rise - start)*1e9
let p1d_fall_ns = (p1d_fall - start)*1e9
let p2_rise_ns = (p2_rise - start)*1e9
let p2_fall_ns = (p2_fall - start)*1e9
let p2d_rise_ns = (p2d_rise - start)*1e9
let p2d_fall_ns = (p2d_fall - start)*1e9
let strobe_rise_ns = (strobe_rise - start)*1e9
let strobe_fall_ns = (strobe_fall - start)*1e9
let lclk_rise_ns = (lclk_rise - start)*1e9

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "p2d_delay_ns = $&p2d_delay_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "complement_skew_ns = $&complement_skew_ns"
echo "lclk_ok = $&lclk_ok"
echo "phase_edge_ns = $&phase_edge_ns"
echo "logic_edge_ns = $&logic_edge_ns"
echo "p1_rise_ns = $&p1_rise_ns"
echo "p1_fall_ns = $&p1_fall_ns"
echo "p1d_rise_ns = $&p1d_rise_ns"
echo "p1d_fall_ns = $&p1d_fall_ns"
echo "p2_rise_ns = $&p2_rise_ns"
echo "p2_fall_ns = $&p2_fall_ns"
echo "p2d_rise_ns = $&p2d_rise_ns"
echo "p2d_fall_ns = $&p2d_fall_ns"
echo "strobe_rise_ns = $&strobe_rise_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"
echo "lclk_rise_ns = $&lclk_rise_ns"
.endc

.end
