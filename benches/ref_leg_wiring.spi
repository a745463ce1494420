* Reference leg on its own for the wiring record, fed as the core feeds it. The bench moves the trim
* selects with alter on vtrim0, vtrim7 and vtrim15.

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}

* the mirror's 50 uA into top
Itop vdda top 50u

* trim selects through kit buffers from 1 kOhm, code 0 to begin with; the control block moves them
Vtrim0 trim0_src 0 {vccd}
Vtrim7 trim7_src 0 0
Vtrim15 trim15_src 0 0
Vtrim_low trim_low 0 0
Rtrim0_source trim0_src trim0_pin 1k
Rtrim1_source trim_low trim1_pin 1k
Rtrim2_source trim_low trim2_pin 1k
Rtrim3_source trim_low trim3_pin 1k
Rtrim4_source trim_low trim4_pin 1k
Rtrim5_source trim_low trim5_pin 1k
Rtrim6_source trim_low trim6_pin 1k
Rtrim7_source trim7_src trim7_pin 1k
Rtrim8_source trim_low trim8_pin 1k
Rtrim9_source trim_low trim9_pin 1k
Rtrim10_source trim_low trim10_pin 1k
Rtrim11_source trim_low trim11_pin 1k
Rtrim12_source trim_low trim12_pin 1k
Rtrim13_source trim_low trim13_pin 1k
Rtrim14_source trim_low trim14_pin 1k
Rtrim15_source trim15_src trim15_pin 1k
Xtrim0_buffer trim0_pin 0 0 vccd vccd trim_sel0 sky130_fd_sc_hd__buf_2
Xtrim1_buffer trim1_pin 0 0 vccd vccd trim_sel1 sky130_fd_sc_hd__buf_2
Xtrim2_buffer trim2_pin 0 0 vccd vccd trim_sel2 sky130_fd_sc_hd__buf_2
Xtrim3_buffer trim3_pin 0 0 vccd vccd trim_sel3 sky130_fd_sc_hd__buf_2
Xtrim4_buffer trim4_pin 0 0 vccd vccd trim_sel4 sky130_fd_sc_hd__buf_2
Xtrim5_buffer trim5_pin 0 0 vccd vccd trim_sel5 sky130_fd_sc_hd__buf_2
Xtrim6_buffer trim6_pin 0 0 vccd vccd trim_sel6 sky130_fd_sc_hd__buf_2
Xtrim7_buffer trim7_pin 0 0 vccd vccd trim_sel7 sky130_fd_sc_hd__buf_2
Xtrim8_buffer trim8_pin 0 0 vccd vccd trim_sel8 sky130_fd_sc_hd__buf_2
Xtrim9_buffer trim9_pin 0 0 vccd vccd trim_sel9 sky130_fd_sc_hd__buf_2
Xtrim10_buffer trim10_pin 0 0 vccd vccd trim_sel10 sky130_fd_sc_hd__buf_2
Xtrim11_buffer trim11_pin 0 0 vccd vccd trim_sel11 sky130_fd_sc_hd__buf_2
Xtrim12_buffer trim12_pin 0 0 vccd vccd trim_sel12 sky130_fd_sc_hd__buf_2
Xtrim13_buffer trim13_pin 0 0 vccd vccd trim_sel13 sky130_fd_sc_hd__buf_2
Xtrim14_buffer trim14_pin 0 0 vccd vccd trim_sel14 sky130_fd_sc_hd__buf_2
Xtrim15_buffer trim15_pin 0 0 vccd vccd trim_sel15 sky130_fd_sc_hd__buf_2

* normal tap selected
Vmargin_low margin_low 0 0
Vmargin_high margin_high 0 {vccd}
Rmargin0_source margin_low margin0_pin 1k
Rmargin1_source margin_high margin1_pin 1k
Rmargin2_source margin_low margin2_pin 1k
Xmargin0_buffer margin0_pin 0 0 vccd vccd margin_sel0 sky130_fd_sc_hd__buf_2
Xmargin1_buffer margin1_pin 0 0 vccd vccd margin_sel1 sky130_fd_sc_hd__buf_2
Xmargin2_buffer margin2_pin 0 0 vccd vccd margin_sel2 sky130_fd_sc_hd__buf_2

* apd low: the sense clamp off
Xleg vdda 0 0 top margin_sel0 margin_sel1 margin_sel2
+ trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6 trim_sel7
+ trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13 trim_sel14 trim_sel15 sense ref_leg
