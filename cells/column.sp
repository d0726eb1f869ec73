* Mullion-Log column
.subckt column vdd vddd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ iref ibias out sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9
+ sel_in10 sel_in11 sel_in12 sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1 sel_inb2 sel_inb3 sel_inb4
+ sel_inb5 sel_inb6 sel_inb7 sel_inb8 sel_inb9 sel_inb10 sel_inb11 sel_inb12 sel_inb13 sel_inb14
+ sel_inb15 cal_in0 cal_in1 cal_in2 cal_in3 cal_in4 cal_in5 cal_in6 cal_in7 cal_in8 cal_in9 cal_in10
+ cal_in11 cal_in12 cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2 cal_inb3 cal_inb4 cal_inb5
+ cal_inb6 cal_inb7 cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12 cal_inb13 cal_inb14 cal_inb15
+ hi_in hi_inb sh_in sh_inb park_in park_inb ref_sel_in0 ref_sel_in1 ref_sel_inb0 ref_sel_inb1

* level shifters
xdrivers vdd vss vddd sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8
+ sel_in9 sel_in10 sel_in11 sel_in12 sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1 sel_inb2 sel_inb3
+ sel_inb4 sel_inb5 sel_inb6 sel_inb7 sel_inb8 sel_inb9 sel_inb10 sel_inb11 sel_inb12 sel_inb13
+ sel_inb14 sel_inb15 cal_in0 cal_in1 cal_in2 cal_in3 cal_in4 cal_in5 cal_in6 cal_in7 cal_in8
+ cal_in9 cal_in10 cal_in11 cal_in12 cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2 cal_inb3
+ cal_inb4 cal_inb5 cal_inb6 cal_inb7 cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12 cal_inb13
+ cal_inb14 cal_inb15 hi_in hi_inb sh_in sh_inb park_in park_inb sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8
+ cal9 cal10 cal11 cal12 cal13 cal14 cal15 hi hi_b sh sh_b park ref_sel_in0 ref_sel_in1
+ ref_sel_inb0 ref_sel_inb1 ref_sel0 ref_sel1 drivers

* column slice
* No cross pass in one column, so the cross switch is held open and its far side tied to vdd.
xslice vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 iref ibias out
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal0 cal1
+ cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hi hi_b sh sh_b park
+ ref_sel0 ref_sel1 vss col vbn vdd slice
.ends column
