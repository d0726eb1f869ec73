* Four-slice array
.subckt array vdd vddd vss pd0_0 pd0_1 pd0_2 pd0_3 pd0_4 pd0_5 pd0_6 pd0_7 pd0_8 pd0_9 pd0_10 pd0_11
+ pd0_12 pd0_13 pd0_14 pd0_15 pd1_0 pd1_1 pd1_2 pd1_3 pd1_4 pd1_5 pd1_6 pd1_7 pd1_8 pd1_9 pd1_10
+ pd1_11 pd1_12 pd1_13 pd1_14 pd1_15 pd2_0 pd2_1 pd2_2 pd2_3 pd2_4 pd2_5 pd2_6 pd2_7 pd2_8 pd2_9
+ pd2_10 pd2_11 pd2_12 pd2_13 pd2_14 pd2_15 pd3_0 pd3_1 pd3_2 pd3_3 pd3_4 pd3_5 pd3_6 pd3_7 pd3_8
+ pd3_9 pd3_10 pd3_11 pd3_12 pd3_13 pd3_14 pd3_15 iref_a ibias_a out0 out1 out2 out3 sel_in0 sel_in1
+ sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9 sel_in10 sel_in11 sel_in12
+ sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1 sel_inb2 sel_inb3 sel_inb4 sel_inb5 sel_inb6 sel_inb7
+ sel_inb8 sel_inb9 sel_inb10 sel_inb11 sel_inb12 sel_inb13 sel_inb14 sel_inb15 cal_in0 cal_in1
+ cal_in2 cal_in3 cal_in4 cal_in5 cal_in6 cal_in7 cal_in8 cal_in9 cal_in10 cal_in11 cal_in12
+ cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2 cal_inb3 cal_inb4 cal_inb5 cal_inb6 cal_inb7
+ cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12 cal_inb13 cal_inb14 cal_inb15 sh_in sh_inb
+ ref_sel_in0 ref_sel_in1 ref_sel_inb0 ref_sel_inb1 hi_in0 hi_inb0 park_in0 park_inb0 xsel_in0
+ xsel_inb0 hi_in1 hi_inb1 park_in1 park_inb1 xsel_in1 xsel_inb1 hi_in2 hi_inb2 park_in2 park_inb2
+ xsel_in2 xsel_inb2 hi_in3 hi_inb3 park_in3 park_inb3 xsel_in3 xsel_inb3 xref_sel_in xref_sel_inb

* shared row drivers
xrow vdd vss vddd sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9
+ sel_in10 sel_in11 sel_in12 sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1 sel_inb2 sel_inb3 sel_inb4
+ sel_inb5 sel_inb6 sel_inb7 sel_inb8 sel_inb9 sel_inb10 sel_inb11 sel_inb12 sel_inb13 sel_inb14
+ sel_inb15 cal_in0 cal_in1 cal_in2 cal_in3 cal_in4 cal_in5 cal_in6 cal_in7 cal_in8 cal_in9 cal_in10
+ cal_in11 cal_in12 cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2 cal_inb3 cal_inb4 cal_inb5
+ cal_inb6 cal_inb7 cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12 cal_inb13 cal_inb14 cal_inb15
+ sh_in sh_inb ref_sel_in0 ref_sel_in1 ref_sel_inb0 ref_sel_inb1 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8
+ cal9 cal10 cal11 cal12 cal13 cal14 cal15 sh sh_b ref_sel0 ref_sel1 row_drivers
xxref_sel vdd vss vddd xref_sel_in xref_sel_inb xref_sel levelshift

* bias distribution
xbias vdd vss iref_a ibias_a iref0 iref1 iref2 iref3 ibias0 ibias1 ibias2 ibias3 biasdist

* slice 0
xdrivers0 vdd vss vddd hi_in0 hi_inb0 park_in0 park_inb0 hi0 hi_b0 park0 slice_drivers
xxsel0 vdd vss vddd xsel_in0 xsel_inb0 xsel0 levelshift
xslice0 vdd vss pd0_0 pd0_1 pd0_2 pd0_3 pd0_4 pd0_5 pd0_6 pd0_7 pd0_8 pd0_9 pd0_10 pd0_11 pd0_12
+ pd0_13 pd0_14 pd0_15 iref0 ibias0 out0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12
+ cal13 cal14 cal15 hi0 hi_b0 sh sh_b park0 ref_sel0 ref_sel1 xsel0 col0 vbn0 xbus slice

* slice 1
xdrivers1 vdd vss vddd hi_in1 hi_inb1 park_in1 park_inb1 hi1 hi_b1 park1 slice_drivers
xxsel1 vdd vss vddd xsel_in1 xsel_inb1 xsel1 levelshift
xslice1 vdd vss pd1_0 pd1_1 pd1_2 pd1_3 pd1_4 pd1_5 pd1_6 pd1_7 pd1_8 pd1_9 pd1_10 pd1_11 pd1_12
+ pd1_13 pd1_14 pd1_15 iref1 ibias1 out1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12
+ cal13 cal14 cal15 hi1 hi_b1 sh sh_b park1 ref_sel0 ref_sel1 xsel1 col1 vbn1 xbus slice

* slice 2
xdrivers2 vdd vss vddd hi_in2 hi_inb2 park_in2 park_inb2 hi2 hi_b2 park2 slice_drivers
xxsel2 vdd vss vddd xsel_in2 xsel_inb2 xsel2 levelshift
xslice2 vdd vss pd2_0 pd2_1 pd2_2 pd2_3 pd2_4 pd2_5 pd2_6 pd2_7 pd2_8 pd2_9 pd2_10 pd2_11 pd2_12
+ pd2_13 pd2_14 pd2_15 iref2 ibias2 out2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12
+ cal13 cal14 cal15 hi2 hi_b2 sh sh_b park2 ref_sel0 ref_sel1 xsel2 col2 vbn2 xbus slice

* slice 3
xdrivers3 vdd vss vddd hi_in3 hi_inb3 park_in3 park_inb3 hi3 hi_b3 park3 slice_drivers
xxsel3 vdd vss vddd xsel_in3 xsel_inb3 xsel3 levelshift
xslice3 vdd vss pd3_0 pd3_1 pd3_2 pd3_3 pd3_4 pd3_5 pd3_6 pd3_7 pd3_8 pd3_9 pd3_10 pd3_11 pd3_12
+ pd3_13 pd3_14 pd3_15 iref3 ibias3 out3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12
+ cal13 cal14 cal15 hi3 hi_b3 sh sh_b park3 ref_sel0 ref_sel1 xsel3 col3 vbn3 xbus slice

* reference pixel
* No photodiode, its calibration switch always on from xbus, read through slice 0's column and
* biased by slice 0's follower sink line.
xref vdd vss xref_node col0 xbus xref_sel vdd vbn0 pixel

* wire loads
* xbus runs along the array's foot, about 44 um of Metal2 a slice.
cwxbus xbus vss 17.6f
* Each slice's cross select runs about 150 um along its foot, as hi and park do.
cwxsel0 xsel0 vss 15f
cwxsel1 xsel1 vss 15f
cwxsel2 xsel2 vss 15f
cwxsel3 xsel3 vss 15f
* xref_sel runs about 50 um from its shifter to the reference pixel.
cwxref_sel xref_sel vss 5f
* Each copy of iref and ibias runs from biasdist to its slice, about 130 um a slice pitch.
cwiref0 iref0 vss 6.5f
cwibias0 ibias0 vss 6.5f
cwiref1 iref1 vss 19.5f
cwibias1 ibias1 vss 19.5f
cwiref2 iref2 vss 32.5f
cwibias2 ibias2 vss 32.5f
cwiref3 iref3 vss 45.5f
cwibias3 ibias3 vss 45.5f
.ends array
