* noofuse read fixture, written by benches/gen_fixture.tcl: do not edit
* Decks supply the pin sources (clk_src rst_n_src pd_src margin1_src margin0_src
* trim3_src .. trim0_src) and the fuse resistors, then include this file.

* KLU factors the whole core about 30% faster than Sparse 1.3, with the same figures to five
* digits on the read at tt. It breaks .noise, which no deck on this fixture runs.
.option klu

* supplies
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vbias bias_supply 0 {vdd}

* chip bias generator: ideal 10 uA into an nfet diode, copied onto iref
Ibias bias_supply bias_gate 10u
Xbias_diode bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_sink iref bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* logic inputs through 1 kOhm sources into kit buffers
Rclk_source clk_src clk_pin 1k
Xclk_buffer clk_pin 0 0 vccd vccd clk_buf sky130_fd_sc_hd__buf_2
Rrst_n_source rst_n_src rst_n_pin 1k
Xrst_n_buffer rst_n_pin 0 0 vccd vccd rst_n_buf sky130_fd_sc_hd__buf_2
Rpd_source pd_src pd_pin 1k
Xpd_buffer pd_pin 0 0 vccd vccd pd_buf sky130_fd_sc_hd__buf_2
Rmargin1_source margin1_src margin1_pin 1k
Xmargin1_buffer margin1_pin 0 0 vccd vccd margin1_buf sky130_fd_sc_hd__buf_2
Rmargin0_source margin0_src margin0_pin 1k
Xmargin0_buffer margin0_pin 0 0 vccd vccd margin0_buf sky130_fd_sc_hd__buf_2
Rtrim3_source trim3_src trim3_pin 1k
Xtrim3_buffer trim3_pin 0 0 vccd vccd trim3_buf sky130_fd_sc_hd__buf_2
Rtrim2_source trim2_src trim2_pin 1k
Xtrim2_buffer trim2_pin 0 0 vccd vccd trim2_buf sky130_fd_sc_hd__buf_2
Rtrim1_source trim1_src trim1_pin 1k
Xtrim1_buffer trim1_pin 0 0 vccd vccd trim1_buf sky130_fd_sc_hd__buf_2
Rtrim0_source trim0_src trim0_pin 1k
Xtrim0_buffer trim0_pin 0 0 vccd vccd trim0_buf sky130_fd_sc_hd__buf_2
Xcmp_buffer cmp 0 0 vccd vccd cmp_buf sky130_fd_sc_hd__buf_2

* sequencer in Icarus
Ainputs [clk_buf rst_n_buf pd_buf margin1_buf margin0_buf trim3_buf trim2_buf trim1_buf trim0_buf cmp_buf] [clk_d rst_n_d pd_d margin1_d margin0_d trim3_d trim2_d trim1_d trim0_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=1p fall_delay=1p
Asequencer [clk_d rst_n_d pd_d margin1_d margin0_d trim3_d trim2_d trim1_d trim0_d cmp_d]
+ [apd_d strobe_d discharge_d margin_sel2_d margin_sel1_d margin_sel0_d sel16_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d trim_sel15_d trim_sel14_d trim_sel13_d trim_sel12_d trim_sel11_d trim_sel10_d trim_sel9_d trim_sel8_d trim_sel7_d trim_sel6_d trim_sel5_d trim_sel4_d trim_sel3_d trim_sel2_d trim_sel1_d trim_sel0_d word15_d word14_d word13_d word12_d word11_d word10_d word9_d word8_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/noofuse_seq_cosim"]

* sequencer outputs into kit buffers that drive the core
Aoutputs [apd_d strobe_d discharge_d margin_sel0_d margin_sel1_d margin_sel2_d sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d sel16_d trim_sel0_d trim_sel1_d trim_sel2_d trim_sel3_d trim_sel4_d trim_sel5_d trim_sel6_d trim_sel7_d trim_sel8_d trim_sel9_d trim_sel10_d trim_sel11_d trim_sel12_d trim_sel13_d trim_sel14_d trim_sel15_d]
+ [apd_seq strobe_seq discharge_seq margin_sel0_seq margin_sel1_seq margin_sel2_seq sel0_seq sel1_seq sel2_seq sel3_seq sel4_seq sel5_seq sel6_seq sel7_seq sel8_seq sel9_seq sel10_seq sel11_seq sel12_seq sel13_seq sel14_seq sel15_seq sel16_seq trim_sel0_seq trim_sel1_seq trim_sel2_seq trim_sel3_seq trim_sel4_seq trim_sel5_seq trim_sel6_seq trim_sel7_seq trim_sel8_seq trim_sel9_seq trim_sel10_seq trim_sel11_seq trim_sel12_seq trim_sel13_seq trim_sel14_seq trim_sel15_seq] logic_out
.model logic_out dac_bridge out_low=0 out_high={vccd} t_rise=0.2n t_fall=0.2n
Xapd_buffer apd_seq 0 0 vccd vccd apd sky130_fd_sc_hd__buf_2
Xstrobe_buffer strobe_seq 0 0 vccd vccd strobe sky130_fd_sc_hd__buf_2
Xdischarge_buffer discharge_seq 0 0 vccd vccd discharge sky130_fd_sc_hd__buf_2
Xmargin_sel0_buffer margin_sel0_seq 0 0 vccd vccd margin_sel0 sky130_fd_sc_hd__buf_2
Xmargin_sel1_buffer margin_sel1_seq 0 0 vccd vccd margin_sel1 sky130_fd_sc_hd__buf_2
Xmargin_sel2_buffer margin_sel2_seq 0 0 vccd vccd margin_sel2 sky130_fd_sc_hd__buf_2
Xsel0_buffer sel0_seq 0 0 vccd vccd sel0 sky130_fd_sc_hd__buf_2
Xsel1_buffer sel1_seq 0 0 vccd vccd sel1 sky130_fd_sc_hd__buf_2
Xsel2_buffer sel2_seq 0 0 vccd vccd sel2 sky130_fd_sc_hd__buf_2
Xsel3_buffer sel3_seq 0 0 vccd vccd sel3 sky130_fd_sc_hd__buf_2
Xsel4_buffer sel4_seq 0 0 vccd vccd sel4 sky130_fd_sc_hd__buf_2
Xsel5_buffer sel5_seq 0 0 vccd vccd sel5 sky130_fd_sc_hd__buf_2
Xsel6_buffer sel6_seq 0 0 vccd vccd sel6 sky130_fd_sc_hd__buf_2
Xsel7_buffer sel7_seq 0 0 vccd vccd sel7 sky130_fd_sc_hd__buf_2
Xsel8_buffer sel8_seq 0 0 vccd vccd sel8 sky130_fd_sc_hd__buf_2
Xsel9_buffer sel9_seq 0 0 vccd vccd sel9 sky130_fd_sc_hd__buf_2
Xsel10_buffer sel10_seq 0 0 vccd vccd sel10 sky130_fd_sc_hd__buf_2
Xsel11_buffer sel11_seq 0 0 vccd vccd sel11 sky130_fd_sc_hd__buf_2
Xsel12_buffer sel12_seq 0 0 vccd vccd sel12 sky130_fd_sc_hd__buf_2
Xsel13_buffer sel13_seq 0 0 vccd vccd sel13 sky130_fd_sc_hd__buf_2
Xsel14_buffer sel14_seq 0 0 vccd vccd sel14 sky130_fd_sc_hd__buf_2
Xsel15_buffer sel15_seq 0 0 vccd vccd sel15 sky130_fd_sc_hd__buf_2
Xsel16_buffer sel16_seq 0 0 vccd vccd sel16 sky130_fd_sc_hd__buf_2
Xtrim_sel0_buffer trim_sel0_seq 0 0 vccd vccd trim_sel0 sky130_fd_sc_hd__buf_2
Xtrim_sel1_buffer trim_sel1_seq 0 0 vccd vccd trim_sel1 sky130_fd_sc_hd__buf_2
Xtrim_sel2_buffer trim_sel2_seq 0 0 vccd vccd trim_sel2 sky130_fd_sc_hd__buf_2
Xtrim_sel3_buffer trim_sel3_seq 0 0 vccd vccd trim_sel3 sky130_fd_sc_hd__buf_2
Xtrim_sel4_buffer trim_sel4_seq 0 0 vccd vccd trim_sel4 sky130_fd_sc_hd__buf_2
Xtrim_sel5_buffer trim_sel5_seq 0 0 vccd vccd trim_sel5 sky130_fd_sc_hd__buf_2
Xtrim_sel6_buffer trim_sel6_seq 0 0 vccd vccd trim_sel6 sky130_fd_sc_hd__buf_2
Xtrim_sel7_buffer trim_sel7_seq 0 0 vccd vccd trim_sel7 sky130_fd_sc_hd__buf_2
Xtrim_sel8_buffer trim_sel8_seq 0 0 vccd vccd trim_sel8 sky130_fd_sc_hd__buf_2
Xtrim_sel9_buffer trim_sel9_seq 0 0 vccd vccd trim_sel9 sky130_fd_sc_hd__buf_2
Xtrim_sel10_buffer trim_sel10_seq 0 0 vccd vccd trim_sel10 sky130_fd_sc_hd__buf_2
Xtrim_sel11_buffer trim_sel11_seq 0 0 vccd vccd trim_sel11 sky130_fd_sc_hd__buf_2
Xtrim_sel12_buffer trim_sel12_seq 0 0 vccd vccd trim_sel12 sky130_fd_sc_hd__buf_2
Xtrim_sel13_buffer trim_sel13_seq 0 0 vccd vccd trim_sel13 sky130_fd_sc_hd__buf_2
Xtrim_sel14_buffer trim_sel14_seq 0 0 vccd vccd trim_sel14 sky130_fd_sc_hd__buf_2
Xtrim_sel15_buffer trim_sel15_seq 0 0 vccd vccd trim_sel15 sky130_fd_sc_hd__buf_2

* word and done for measurement
Aword [word15_d word14_d word13_d word12_d word11_d word10_d word9_d word8_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d done_d] [word15_out word14_out word13_out word12_out word11_out word10_out word9_out word8_out word7_out word6_out word5_out word4_out word3_out word2_out word1_out word0_out done_out] logic_out

* core
Xcore vdda 0 iref apd strobe discharge
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6 trim_sel7 trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13 trim_sel14 trim_sel15
+ margin_sel0 margin_sel1 margin_sel2
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15
+ cal cmp noofuse_core

* fuse and cal pin capacitance
Cfuse0_pin fuse0 0 0.2p
Cfuse1_pin fuse1 0 0.2p
Cfuse2_pin fuse2 0 0.2p
Cfuse3_pin fuse3 0 0.2p
Cfuse4_pin fuse4 0 0.2p
Cfuse5_pin fuse5 0 0.2p
Cfuse6_pin fuse6 0 0.2p
Cfuse7_pin fuse7 0 0.2p
Cfuse8_pin fuse8 0 0.2p
Cfuse9_pin fuse9 0 0.2p
Cfuse10_pin fuse10 0 0.2p
Cfuse11_pin fuse11 0 0.2p
Cfuse12_pin fuse12 0 0.2p
Cfuse13_pin fuse13 0 0.2p
Cfuse14_pin fuse14 0 0.2p
Cfuse15_pin fuse15 0 0.2p
Ccal_pin cal 0 0.2p
