* First-order stand-in for the column
* While row i is selected, out moves to level_i with the time constant settle_tau, and it holds
* while sh_in is low. The levels and settle_tau are .param lines of the test.
.subckt column vdd vddd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ iref ibias out sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9
+ sel_in10 sel_in11 sel_in12 sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1 sel_inb2 sel_inb3 sel_inb4
+ sel_inb5 sel_inb6 sel_inb7 sel_inb8 sel_inb9 sel_inb10 sel_inb11 sel_inb12 sel_inb13 sel_inb14
+ sel_inb15 cal_in0 cal_in1 cal_in2 cal_in3 cal_in4 cal_in5 cal_in6 cal_in7 cal_in8 cal_in9 cal_in10
+ cal_in11 cal_in12 cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2 cal_inb3 cal_inb4 cal_inb5
+ cal_inb6 cal_inb7 cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12 cal_inb13 cal_inb14 cal_inb15
+ hi_in hi_inb sh_in sh_inb park_in park_inb ref_sel_in0 ref_sel_in1 ref_sel_inb0 ref_sel_inb1
vbias bias vss 2.5
vpd0 bias pd0 0
vpd1 bias pd1 0
vpd2 bias pd2 0
vpd3 bias pd3 0
vpd4 bias pd4 0
vpd5 bias pd5 0
vpd6 bias pd6 0
vpd7 bias pd7 0
vpd8 bias pd8 0
vpd9 bias pd9 0
vpd10 bias pd10 0
vpd11 bias pd11 0
vpd12 bias pd12 0
vpd13 bias pd13 0
vpd14 bias pd14 0
vpd15 bias pd15 0
riref iref vss 1meg
ribias ibias vss 1meg

* selected level, weighted by the select lines so that a row handover has no step
bweighted weighted vss v = level_0 * v(sel_in0) + level_1 * v(sel_in1) + level_2 * v(sel_in2) +
+ level_3 * v(sel_in3) + level_4 * v(sel_in4) + level_5 * v(sel_in5) + level_6 * v(sel_in6) +
+ level_7 * v(sel_in7) + level_8 * v(sel_in8) + level_9 * v(sel_in9) + level_10 * v(sel_in10) +
+ level_11 * v(sel_in11) + level_12 * v(sel_in12) + level_13 * v(sel_in13) + level_14 * v(sel_in14)
+ + level_15 * v(sel_in15)
bselected selected vss v = v(sel_in0) + v(sel_in1) + v(sel_in2) + v(sel_in3) + v(sel_in4) +
+ v(sel_in5) + v(sel_in6) + v(sel_in7) + v(sel_in8) + v(sel_in9) + v(sel_in10) + v(sel_in11) +
+ v(sel_in12) + v(sel_in13) + v(sel_in14) + v(sel_in15)
btarget target vss v = v(weighted) / max(v(selected), 1m)

* track and hold
shold target held sh_in vss hold_switch
.model hold_switch sw vt={vddd / 2} vh=0 ron=1k roff=1e15
chold held vss {settle_tau / 1k}
eout out vss held vss 1
.ends column
