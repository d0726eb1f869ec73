* Column fixture
.include $ROOT/tb/photodiode.sp

* levels above the listed blocks
.include $ROOT/cells/drivers.sp
.include $ROOT/cells/buffer.sp
.include $ROOT/cells/slice.sp
.include $ROOT/cells/column.sp

* bench references
iref vdd iref 1u
ibias vdd ibias 1u

* column with its next stage
xcolumn vdd vddd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 iref ibias
+ out sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9 sel_in10
+ sel_in11 sel_in12 sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1 sel_inb2 sel_inb3 sel_inb4 sel_inb5
+ sel_inb6 sel_inb7 sel_inb8 sel_inb9 sel_inb10 sel_inb11 sel_inb12 sel_inb13 sel_inb14 sel_inb15
+ cal_in0 cal_in1 cal_in2 cal_in3 cal_in4 cal_in5 cal_in6 cal_in7 cal_in8 cal_in9 cal_in10 cal_in11
+ cal_in12 cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2 cal_inb3 cal_inb4 cal_inb5 cal_inb6
+ cal_inb7 cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12 cal_inb13 cal_inb14 cal_inb15 hi_in
+ hi_inb sh_in sh_inb park_in park_inb ref_sel_in0 ref_sel_in1 ref_sel_inb0 ref_sel_inb1 column
cload out 0 1p

* photodiodes, light in amperes
xpd0 pd0 0 light0 photodiode
xpd1 pd1 0 light1 photodiode
xpd2 pd2 0 light2 photodiode
xpd3 pd3 0 light3 photodiode
xpd4 pd4 0 light4 photodiode
xpd5 pd5 0 light5 photodiode
xpd6 pd6 0 light6 photodiode
xpd7 pd7 0 light7 photodiode
xpd8 pd8 0 light8 photodiode
xpd9 pd9 0 light9 photodiode
xpd10 pd10 0 light10 photodiode
xpd11 pd11 0 light11 photodiode
xpd12 pd12 0 light12 photodiode
xpd13 pd13 0 light13 photodiode
xpd14 pd14 0 light14 photodiode
xpd15 pd15 0 light15 photodiode
vlight0 light0 0 dc 0 pwl(0 0)
vlight1 light1 0 dc 0 pwl(0 0)
vlight2 light2 0 dc 0 pwl(0 0)
vlight3 light3 0 dc 0 pwl(0 0)
vlight4 light4 0 dc 0 pwl(0 0)
vlight5 light5 0 dc 0 pwl(0 0)
vlight6 light6 0 dc 0 pwl(0 0)
vlight7 light7 0 dc 0 pwl(0 0)
vlight8 light8 0 dc 0 pwl(0 0)
vlight9 light9 0 dc 0 pwl(0 0)
vlight10 light10 0 dc 0 pwl(0 0)
vlight11 light11 0 dc 0 pwl(0 0)
vlight12 light12 0 dc 0 pwl(0 0)
vlight13 light13 0 dc 0 pwl(0 0)
vlight14 light14 0 dc 0 pwl(0 0)
vlight15 light15 0 dc 0 pwl(0 0)
