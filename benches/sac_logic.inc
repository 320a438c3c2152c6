* SAC logic: rtl/sac_ctrl.sv through d_cosim between kit buffers
* scripts/build_sac.sh must have built build/sac_ctrl.so first.
.subckt sac_logic lclk rst sac_en bit en1 en3 sgn3 vdd vss

* input buffers
xbuflclk lclk vss vss vdd vdd lclk_in sky130_fd_sc_hd__buf_2
xbufrst rst vss vss vdd vdd rst_in sky130_fd_sc_hd__buf_2
xbufsac sac_en vss vss vdd vdd sac_in sky130_fd_sc_hd__buf_2
xbufbit bit vss vss vdd vdd bit_in sky130_fd_sc_hd__buf_2

* to and from the logic
* d_cosim takes a vector's bits in the list from the most significant one, so the lists
* read in = {sac_en, rst, bit, lclk} and out = {sgn3, en3, en1}. The bridge and logic
* delays stand for a few gates of the synthesised netlist.
aread [sac_in rst_in bit_in lclk_in] [sac_d rst_d bit_d lclk_d] sac_read
alogic [sac_d rst_d bit_d lclk_d] [sgn3_d en3_d en1_d] sac_ctrl
adrive [sgn3_d en3_d en1_d] [sgn3_out en3_out en1_out] sac_drive
.model sac_read adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p
.model sac_ctrl d_cosim simulation="$ROOT/build/sac_ctrl.so" delay=500p
.model sac_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=2f
+ t_rise=200p t_fall=200p

* output buffers to the DAC gates of both integrators
xbufsgn3 sgn3_out vss vss vdd vdd sgn3 sky130_fd_sc_hd__buf_2
xbufen3 en3_out vss vss vdd vdd en3 sky130_fd_sc_hd__buf_2
xbufen1 en1_out vss vss vdd vdd en1 sky130_fd_sc_hd__buf_2

* wire estimate
cwen1 en1 vss 10f
cwen3 en3 vss 10f
cwsgn3 sgn3 vss 10f

.ends sac_logic
