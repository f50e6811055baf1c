* alyservoldo top level


.subckt alyservoldo vin vss vref vout en clk tm_start
+ tm_count7 tm_count6 tm_count5 tm_count4 tm_count3 tm_count2 tm_count1 tm_count0
+ atest tm_fail

* analog blocks
xbias vin vss vref en enable enable_b ib_ea ib_servo ib_pump ib_clamp ldo_bias
xea vin vss vout vref enable ib_ea vb vset ea_high fb_tap test ldo_ea
xservo vin vss vref vpump vout enable ib_servo vb vset ea_high rail_ok vg started started_n rst_n ldo_servo
xpump vin vss vout vref clk enable ib_pump vpump rail_ok rail_high rail_tap test ldo_pump
xcore vin vss vout vg vb isns ib_clamp enable ldo_core
xmux vout vss atest fb_tap rail_tap isns sel0 sel1 started_n test ldo_mux

* sequencer inputs, buffered on vout
xbuf_clk clk vss vss vout vout clk_l sky130_fd_sc_hd__buf_2
xbuf_start tm_start vss vss vout vout start_l sky130_fd_sc_hd__buf_2
xbuf_rail rail_high vss vss vout vout rail_l sky130_fd_sc_hd__buf_2
xbuf_reset rst_n vss vss vout vout reset_l sky130_fd_sc_hd__buf_2
xbuf_c7 tm_count7 vss vss vout vout count7_l sky130_fd_sc_hd__buf_1
xbuf_c6 tm_count6 vss vss vout vout count6_l sky130_fd_sc_hd__buf_1
xbuf_c5 tm_count5 vss vss vout vout count5_l sky130_fd_sc_hd__buf_1
xbuf_c4 tm_count4 vss vss vout vout count4_l sky130_fd_sc_hd__buf_1
xbuf_c3 tm_count3 vss vss vout vout count3_l sky130_fd_sc_hd__buf_1
xbuf_c2 tm_count2 vss vss vout vout count2_l sky130_fd_sc_hd__buf_1
xbuf_c1 tm_count1 vss vss vout vout count1_l sky130_fd_sc_hd__buf_1
xbuf_c0 tm_count0 vss vss vout vout count0_l sky130_fd_sc_hd__buf_1

* sequencer rtl, verilated
* The bridge thresholds are equal because an undecided input would reach the
* synchronisers as x and hold them there. The sequencer runs through
* Verilator because an Icarus co-simulation cannot restart after reset,
* and every bench resets to correct C_off.
aseq_in [clk_l reset_l start_l rail_l count7_l count6_l count5_l count4_l
+ count3_l count2_l count1_l count0_l]
+ [d_clk d_reset d_start d_rail d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] seq_in
aseq [d_clk d_reset d_start d_rail d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [d_sel1 d_sel0 d_fail] seq_logic
aseq_out [d_sel1 d_sel0 d_fail] [sel1_d sel0_d fail_d] seq_out
.model seq_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)
.model seq_out dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)
.model seq_logic d_cosim simulation="$ROOT/build/rtl/ldo_seq_cosim.so"

* sequencer outputs, buffered on vout
xbuf_sel1 sel1_d vss vss vout vout sel1 sky130_fd_sc_hd__buf_2
xbuf_sel0 sel0_d vss vss vout vout sel0 sky130_fd_sc_hd__buf_2
xbuf_fail fail_d vss vss vout vout tm_fail sky130_fd_sc_hd__buf_2

.ends alyservoldo
