* Sequencer co-simulation for an array of four slices
.subckt sequencer_array_cosim vddd vss clk rst_n read cross sel_in0 sel_in1 sel_in2 sel_in3
+ sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9 sel_in10 sel_in11 sel_in12 sel_in13 sel_in14
+ sel_in15 sel_inb0 sel_inb1 sel_inb2 sel_inb3 sel_inb4 sel_inb5 sel_inb6 sel_inb7 sel_inb8
+ sel_inb9 sel_inb10 sel_inb11 sel_inb12 sel_inb13 sel_inb14 sel_inb15 cal_in0 cal_in1 cal_in2
+ cal_in3 cal_in4 cal_in5 cal_in6 cal_in7 cal_in8 cal_in9 cal_in10 cal_in11 cal_in12 cal_in13
+ cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2 cal_inb3 cal_inb4 cal_inb5 cal_inb6 cal_inb7
+ cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12 cal_inb13 cal_inb14 cal_inb15 hi_in0 hi_in1
+ hi_in2 hi_in3 hi_inb0 hi_inb1 hi_inb2 hi_inb3 sh_in sh_inb park_in0 park_in1 park_in2
+ park_in3 park_inb0 park_inb1 park_inb2 park_inb3 ref_sel_in0 ref_sel_in1 ref_sel_inb0
+ ref_sel_inb1 strobe cal_done row0 row1 row2 row3 row4 xsel_in0 xsel_in1 xsel_in2 xsel_in3
+ xsel_inb0 xsel_inb1 xsel_inb2 xsel_inb3 xref_sel_in xref_sel_inb cross_done column0 column1
+ column2 column3

* Reset, read and the cross request; clk is the sense clock's logic node (tb/sense_clock.sp)
* One threshold at half the supply, as in the one-column wrapper
ainputs [%vd(rst_n vss) %vd(read vss) %vd(cross vss)] [d_rst_n d_read d_cross]
+ sequencer_inputs
.model sequencer_inputs adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=100p fall_delay=100p

* Run the compiled four-column RTL in Icarus
* Outputs follow the module's port order, each vector most significant bit first.
asequencer [clk d_rst_n d_read d_cross]
+ [d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10
+  d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_selb15 d_selb14
+  d_selb13 d_selb12 d_selb11 d_selb10 d_selb9 d_selb8 d_selb7 d_selb6 d_selb5 d_selb4 d_selb3
+  d_selb2 d_selb1 d_selb0 d_cal15 d_cal14 d_cal13 d_cal12 d_cal11 d_cal10 d_cal9 d_cal8 d_cal7
+  d_cal6 d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0 d_calb15 d_calb14 d_calb13 d_calb12
+  d_calb11 d_calb10 d_calb9 d_calb8 d_calb7 d_calb6 d_calb5 d_calb4 d_calb3 d_calb2 d_calb1
+  d_calb0 d_hi3 d_hi2 d_hi1 d_hi0 d_hib3 d_hib2 d_hib1 d_hib0 d_sh d_shb d_park3 d_park2
+  d_park1 d_park0 d_parkb3 d_parkb2 d_parkb1 d_parkb0 d_refsel1 d_refsel0 d_refselb1
+  d_refselb0 d_strobe d_done d_row4 d_row3 d_row2 d_row1 d_row0 d_xsel3 d_xsel2 d_xsel1
+  d_xsel0 d_xselb3 d_xselb2 d_xselb1 d_xselb0 d_xrefsel d_xrefselb d_crossdone d_column3
+  d_column2 d_column1 d_column0]
+ sequencer_rtl

* A bench that needs readout soon after reset sets cal_rows to 1, and the cross pass bench
* sets it to 0.
.if (cal_rows == 0)
.model sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sequencer_pass.vvp"]
.elseif (cal_rows == 1)
.model sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sequencer_array_row0.vvp"]
.else
.model sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sequencer_array.vvp"]
.endif

* Drive the outputs with a 1.2 V standard cell's edges
* One bridge a group, because a single instance line with every output grew past what ngspice
* reads.
arow_outputs [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10
+  d_sel11 d_sel12 d_sel13 d_sel14 d_sel15 d_selb0 d_selb1 d_selb2 d_selb3 d_selb4 d_selb5
+  d_selb6 d_selb7 d_selb8 d_selb9 d_selb10 d_selb11 d_selb12 d_selb13 d_selb14 d_selb15 d_cal0
+  d_cal1 d_cal2 d_cal3 d_cal4 d_cal5 d_cal6 d_cal7 d_cal8 d_cal9 d_cal10 d_cal11 d_cal12
+  d_cal13 d_cal14 d_cal15 d_calb0 d_calb1 d_calb2 d_calb3 d_calb4 d_calb5 d_calb6 d_calb7
+  d_calb8 d_calb9 d_calb10 d_calb11 d_calb12 d_calb13 d_calb14 d_calb15]
+ [%vd(out_sel_in0 vss) %vd(out_sel_in1 vss) %vd(out_sel_in2 vss) %vd(out_sel_in3 vss)
+  %vd(out_sel_in4 vss) %vd(out_sel_in5 vss) %vd(out_sel_in6 vss) %vd(out_sel_in7 vss)
+  %vd(out_sel_in8 vss) %vd(out_sel_in9 vss) %vd(out_sel_in10 vss) %vd(out_sel_in11 vss)
+  %vd(out_sel_in12 vss) %vd(out_sel_in13 vss) %vd(out_sel_in14 vss) %vd(out_sel_in15 vss)
+  %vd(out_sel_inb0 vss) %vd(out_sel_inb1 vss) %vd(out_sel_inb2 vss) %vd(out_sel_inb3 vss)
+  %vd(out_sel_inb4 vss) %vd(out_sel_inb5 vss) %vd(out_sel_inb6 vss) %vd(out_sel_inb7 vss)
+  %vd(out_sel_inb8 vss) %vd(out_sel_inb9 vss) %vd(out_sel_inb10 vss) %vd(out_sel_inb11 vss)
+  %vd(out_sel_inb12 vss) %vd(out_sel_inb13 vss) %vd(out_sel_inb14 vss) %vd(out_sel_inb15 vss)
+  %vd(out_cal_in0 vss) %vd(out_cal_in1 vss) %vd(out_cal_in2 vss) %vd(out_cal_in3 vss)
+  %vd(out_cal_in4 vss) %vd(out_cal_in5 vss) %vd(out_cal_in6 vss) %vd(out_cal_in7 vss)
+  %vd(out_cal_in8 vss) %vd(out_cal_in9 vss) %vd(out_cal_in10 vss) %vd(out_cal_in11 vss)
+  %vd(out_cal_in12 vss) %vd(out_cal_in13 vss) %vd(out_cal_in14 vss) %vd(out_cal_in15 vss)
+  %vd(out_cal_inb0 vss) %vd(out_cal_inb1 vss) %vd(out_cal_inb2 vss) %vd(out_cal_inb3 vss)
+  %vd(out_cal_inb4 vss) %vd(out_cal_inb5 vss) %vd(out_cal_inb6 vss) %vd(out_cal_inb7 vss)
+  %vd(out_cal_inb8 vss) %vd(out_cal_inb9 vss) %vd(out_cal_inb10 vss) %vd(out_cal_inb11 vss)
+  %vd(out_cal_inb12 vss) %vd(out_cal_inb13 vss) %vd(out_cal_inb14 vss) %vd(out_cal_inb15 vss)]
+ sequencer_outputs
aslice_outputs [d_hi0 d_hi1 d_hi2 d_hi3 d_hib0 d_hib1 d_hib2 d_hib3 d_sh d_shb d_park0 d_park1
+  d_park2 d_park3 d_parkb0 d_parkb1 d_parkb2 d_parkb3 d_xsel0 d_xsel1 d_xsel2 d_xsel3 d_xselb0
+  d_xselb1 d_xselb2 d_xselb3 d_xrefsel d_xrefselb]
+ [%vd(out_hi_in0 vss) %vd(out_hi_in1 vss) %vd(out_hi_in2 vss) %vd(out_hi_in3 vss)
+  %vd(out_hi_inb0 vss) %vd(out_hi_inb1 vss) %vd(out_hi_inb2 vss) %vd(out_hi_inb3 vss)
+  %vd(out_sh_in vss) %vd(out_sh_inb vss) %vd(out_park_in0 vss) %vd(out_park_in1 vss)
+  %vd(out_park_in2 vss) %vd(out_park_in3 vss) %vd(out_park_inb0 vss) %vd(out_park_inb1 vss)
+  %vd(out_park_inb2 vss) %vd(out_park_inb3 vss) %vd(out_xsel_in0 vss) %vd(out_xsel_in1 vss)
+  %vd(out_xsel_in2 vss) %vd(out_xsel_in3 vss) %vd(out_xsel_inb0 vss) %vd(out_xsel_inb1 vss)
+  %vd(out_xsel_inb2 vss) %vd(out_xsel_inb3 vss) %vd(out_xref_sel_in vss)
+  %vd(out_xref_sel_inb vss)]
+ sequencer_outputs
astatus_outputs [d_refsel0 d_refsel1 d_refselb0 d_refselb1 d_strobe d_done d_row0 d_row1 d_row2
+  d_row3 d_row4 d_crossdone d_column0 d_column1 d_column2 d_column3]
+ [%vd(out_ref_sel_in0 vss) %vd(out_ref_sel_in1 vss) %vd(out_ref_sel_inb0 vss)
+  %vd(out_ref_sel_inb1 vss) %vd(out_strobe vss) %vd(out_cal_done vss) %vd(out_row0 vss)
+  %vd(out_row1 vss) %vd(out_row2 vss) %vd(out_row3 vss) %vd(out_row4 vss)
+  %vd(out_cross_done vss) %vd(out_column0 vss) %vd(out_column1 vss) %vd(out_column2 vss)
+  %vd(out_column3 vss)]
+ sequencer_outputs
.model sequencer_outputs dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=150p t_fall=150p

* Output resistance of the driving cell
rout_sel_in0 out_sel_in0 sel_in0 2k
rout_sel_in1 out_sel_in1 sel_in1 2k
rout_sel_in2 out_sel_in2 sel_in2 2k
rout_sel_in3 out_sel_in3 sel_in3 2k
rout_sel_in4 out_sel_in4 sel_in4 2k
rout_sel_in5 out_sel_in5 sel_in5 2k
rout_sel_in6 out_sel_in6 sel_in6 2k
rout_sel_in7 out_sel_in7 sel_in7 2k
rout_sel_in8 out_sel_in8 sel_in8 2k
rout_sel_in9 out_sel_in9 sel_in9 2k
rout_sel_in10 out_sel_in10 sel_in10 2k
rout_sel_in11 out_sel_in11 sel_in11 2k
rout_sel_in12 out_sel_in12 sel_in12 2k
rout_sel_in13 out_sel_in13 sel_in13 2k
rout_sel_in14 out_sel_in14 sel_in14 2k
rout_sel_in15 out_sel_in15 sel_in15 2k
rout_sel_inb0 out_sel_inb0 sel_inb0 2k
rout_sel_inb1 out_sel_inb1 sel_inb1 2k
rout_sel_inb2 out_sel_inb2 sel_inb2 2k
rout_sel_inb3 out_sel_inb3 sel_inb3 2k
rout_sel_inb4 out_sel_inb4 sel_inb4 2k
rout_sel_inb5 out_sel_inb5 sel_inb5 2k
rout_sel_inb6 out_sel_inb6 sel_inb6 2k
rout_sel_inb7 out_sel_inb7 sel_inb7 2k
rout_sel_inb8 out_sel_inb8 sel_inb8 2k
rout_sel_inb9 out_sel_inb9 sel_inb9 2k
rout_sel_inb10 out_sel_inb10 sel_inb10 2k
rout_sel_inb11 out_sel_inb11 sel_inb11 2k
rout_sel_inb12 out_sel_inb12 sel_inb12 2k
rout_sel_inb13 out_sel_inb13 sel_inb13 2k
rout_sel_inb14 out_sel_inb14 sel_inb14 2k
rout_sel_inb15 out_sel_inb15 sel_inb15 2k
rout_cal_in0 out_cal_in0 cal_in0 2k
rout_cal_in1 out_cal_in1 cal_in1 2k
rout_cal_in2 out_cal_in2 cal_in2 2k
rout_cal_in3 out_cal_in3 cal_in3 2k
rout_cal_in4 out_cal_in4 cal_in4 2k
rout_cal_in5 out_cal_in5 cal_in5 2k
rout_cal_in6 out_cal_in6 cal_in6 2k
rout_cal_in7 out_cal_in7 cal_in7 2k
rout_cal_in8 out_cal_in8 cal_in8 2k
rout_cal_in9 out_cal_in9 cal_in9 2k
rout_cal_in10 out_cal_in10 cal_in10 2k
rout_cal_in11 out_cal_in11 cal_in11 2k
rout_cal_in12 out_cal_in12 cal_in12 2k
rout_cal_in13 out_cal_in13 cal_in13 2k
rout_cal_in14 out_cal_in14 cal_in14 2k
rout_cal_in15 out_cal_in15 cal_in15 2k
rout_cal_inb0 out_cal_inb0 cal_inb0 2k
rout_cal_inb1 out_cal_inb1 cal_inb1 2k
rout_cal_inb2 out_cal_inb2 cal_inb2 2k
rout_cal_inb3 out_cal_inb3 cal_inb3 2k
rout_cal_inb4 out_cal_inb4 cal_inb4 2k
rout_cal_inb5 out_cal_inb5 cal_inb5 2k
rout_cal_inb6 out_cal_inb6 cal_inb6 2k
rout_cal_inb7 out_cal_inb7 cal_inb7 2k
rout_cal_inb8 out_cal_inb8 cal_inb8 2k
rout_cal_inb9 out_cal_inb9 cal_inb9 2k
rout_cal_inb10 out_cal_inb10 cal_inb10 2k
rout_cal_inb11 out_cal_inb11 cal_inb11 2k
rout_cal_inb12 out_cal_inb12 cal_inb12 2k
rout_cal_inb13 out_cal_inb13 cal_inb13 2k
rout_cal_inb14 out_cal_inb14 cal_inb14 2k
rout_cal_inb15 out_cal_inb15 cal_inb15 2k
rout_hi_in0 out_hi_in0 hi_in0 2k
rout_hi_in1 out_hi_in1 hi_in1 2k
rout_hi_in2 out_hi_in2 hi_in2 2k
rout_hi_in3 out_hi_in3 hi_in3 2k
rout_hi_inb0 out_hi_inb0 hi_inb0 2k
rout_hi_inb1 out_hi_inb1 hi_inb1 2k
rout_hi_inb2 out_hi_inb2 hi_inb2 2k
rout_hi_inb3 out_hi_inb3 hi_inb3 2k
rout_sh_in out_sh_in sh_in 2k
rout_sh_inb out_sh_inb sh_inb 2k
rout_park_in0 out_park_in0 park_in0 2k
rout_park_in1 out_park_in1 park_in1 2k
rout_park_in2 out_park_in2 park_in2 2k
rout_park_in3 out_park_in3 park_in3 2k
rout_park_inb0 out_park_inb0 park_inb0 2k
rout_park_inb1 out_park_inb1 park_inb1 2k
rout_park_inb2 out_park_inb2 park_inb2 2k
rout_park_inb3 out_park_inb3 park_inb3 2k
rout_ref_sel_in0 out_ref_sel_in0 ref_sel_in0 2k
rout_ref_sel_in1 out_ref_sel_in1 ref_sel_in1 2k
rout_ref_sel_inb0 out_ref_sel_inb0 ref_sel_inb0 2k
rout_ref_sel_inb1 out_ref_sel_inb1 ref_sel_inb1 2k
rout_strobe out_strobe strobe 2k
rout_cal_done out_cal_done cal_done 2k
rout_row0 out_row0 row0 2k
rout_row1 out_row1 row1 2k
rout_row2 out_row2 row2 2k
rout_row3 out_row3 row3 2k
rout_row4 out_row4 row4 2k
rout_xsel_in0 out_xsel_in0 xsel_in0 2k
rout_xsel_in1 out_xsel_in1 xsel_in1 2k
rout_xsel_in2 out_xsel_in2 xsel_in2 2k
rout_xsel_in3 out_xsel_in3 xsel_in3 2k
rout_xsel_inb0 out_xsel_inb0 xsel_inb0 2k
rout_xsel_inb1 out_xsel_inb1 xsel_inb1 2k
rout_xsel_inb2 out_xsel_inb2 xsel_inb2 2k
rout_xsel_inb3 out_xsel_inb3 xsel_inb3 2k
rout_xref_sel_in out_xref_sel_in xref_sel_in 2k
rout_xref_sel_inb out_xref_sel_inb xref_sel_inb 2k
rout_cross_done out_cross_done cross_done 2k
rout_column0 out_column0 column0 2k
rout_column1 out_column1 column1 2k
rout_column2 out_column2 column2 2k
rout_column3 out_column3 column3 2k
.ends
