* Non-overlapping two-phase clock generator with delayed phases, strobe and logic clock
.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db strobe lclk vdd vss

* clock complement
xclkinv clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1

* cross-coupled phase gates
* Each phase may start only once the other phase's delayed copy has fallen.
xgate1 clkb p2d vss vss vdd vdd open1 sky130_fd_sc_hd__nor2_1
xgate2 clk p1d vss vss vdd vdd open2 sky130_fd_sc_hd__nor2_1

* non-overlap gaps
* Poly RC delays on the rising edge only, so that a phase ends at once and the next one
* starts a gap later. The gap is 31 ns at tt and 22 ns at its shortest (ff, -40 C, 1.98 V,
* low R and C), which keeps the 15 ns needed.
xrgap1 open1 slow1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcgap1 slow1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xgap1 open1 slow1 vss vss vdd vdd phase1_n sky130_fd_sc_hd__nand2_1
xrgap2 open2 slow2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcgap2 slow2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xgap2 open2 slow2 vss vss vdd vdd phase2_n sky130_fd_sc_hd__nand2_1

* phase nodes
* Twice the drive of an and2_1 output. Each node carries 20 um of driver gate, and the
* complement inverter on it switches only as fast as the node does.
xphase1n phase1 phase1_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xphase1p phase1 phase1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphase2n phase2 phase2_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xphase2p phase2 phase2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delayed copies
* RC delay on both edges (13 ns rising and 15 ns falling at tt), so that the input
* switches on p1d and p2d open only after those on p1 and p2 have opened.
xrlate1 phase1 slowlate1 vss sky130_fd_pr__res_high_po w=0.35 l=90
xclate1 slowlate1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrlate2 phase2 slowlate2 vss sky130_fd_pr__res_high_po w=0.35 l=90
xclate2 slowlate2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* delay sharpeners
* A near-minimum first stage sits on the slow RC ramp to keep its crossover current small,
* and the second stage drives the 20 um of driver gate on late1 or late2.
xsharp1an late1_n slowlate1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsharp1ap late1_n slowlate1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsharp1bn late1 late1_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xsharp1bp late1 late1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsharp2an late2_n slowlate2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsharp2ap late2_n slowlate2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsharp2bn late2 late2_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xsharp2bp late2 late2_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase line drivers
* A line carries 10 to 30 um of switch gate in sc1, sc2 and the OTAs and 40 fF of wire.
* Each true line is a two-stage buffer and its complement one inverter on the same node.
* The complement would lead the true line on a rising phase, so the buffer's first stage
* has a 3 um NMOS to speed that edge, and the two lines switch within 0.1 ns of each other.
* Output stages are about an inv_8 from one device each, N 6.5 / P 8 on a true line and
* N 6 / P 7 on a complement, whose PMOS switch gates are the heavier load.
xp1pren p1_pre phase1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1prep p1_pre phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1outn p1 p1_pre vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xp1outp p1 p1_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1boutn p1b phase1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1boutp p1b phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

xp1dpren p1d_pre late1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1dprep p1d_pre late1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1doutn p1d p1d_pre vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xp1doutp p1d p1d_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1dboutn p1db late1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1dboutp p1db late1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

xp2pren p2_pre phase2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2prep p2_pre phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2outn p2 p2_pre vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xp2outp p2 p2_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2boutn p2b phase2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2boutp p2b phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

xp2dpren p2d_pre late2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2dprep p2d_pre late2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2doutn p2d p2d_pre vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xp2doutp p2d p2d_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2dboutn p2db late2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2dboutp p2db late2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* comparator strobe
* Gated by the loaded p1 line itself, so that it can rise only after p1 has fallen. It drops
* as soon as phase 2's delayed copy falls, and the comparator precharges through the gap
* and all of phase 1. The output stage is a buf_4's drive for the comparator's 4 um of gate.
xstrobegate open1 p1 vss vss vdd vdd strobe_early sky130_fd_sc_hd__nor2_1
xstrobepren strobe_pre strobe_early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobeprep strobe_pre strobe_early vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xstrobeoutn strobe strobe_pre vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xstrobeoutp strobe strobe_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* logic clock
* A buf_4's drive, since the pin leaves the macro for the logic.
xlclkpren lclk_pre phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlclkprep lclk_pre phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlclkoutn lclk lclk_pre vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xlclkoutp lclk lclk_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate
cwopen1 open1 vss 2f
cwopen2 open2 vss 2f
cwphase1 phase1 vss 5f
cwphase2 phase2 vss 5f
cwlate1 late1 vss 3f
cwlate2 late2 vss 3f
cwstrobe strobe_early vss 2f

.ends clockgen
