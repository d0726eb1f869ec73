* Whole array: row 0 calibrated, the cross pass and one lit frame
.include $ROOT/tb/photodiode.sp

* levels above the listed blocks
.include $ROOT/cells/drivers.sp
.include $ROOT/cells/buffer.sp
.include $ROOT/cells/slice.sp
.include $ROOT/cells/array.sp
.include $ROOT/tb/sequencer_array_cosim.sp
.include $ROOT/tb/sense_clock.sp

* build that calibrates row 0 alone, and row 0's light in every slice
.param cal_rows = 1
.param light = 100p

* supplies and bench references
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
iref_a iref_a 0 1u
ibias_a ibias_a 0 1u

* clock (tb/sense_clock.sp), and reset, read and cross request through a standard cell output
* resistance
* Row 0 calibrates from 100 us and cal_done rises near 311 us. The request comes at 312 us, the
* pass ends near 776.5 us, and read, high since 400 us, then starts one frame.
vclock_run clock_run 0 pwl(0 0 60n 0 60.2n 1 2060n 1 2060.2n 0 98060n 0 98060.2n 1 796060n 1 796060.2n 0)
xclock clock_run clk sense_clock
vrst rst_drive 0 pwl(0 0 100u 0 100.0002u {vddd})
rrst rst_drive rst_n 2k
vread read_drive 0 pwl(0 0 400u 0 400.0002u {vddd})
rread read_drive read 2k
vcross cross_drive 0 pwl(0 0 312.1u 0 312.1002u {vddd} 313.1u {vddd} 313.1002u 0)
rcross cross_drive cross 2k

* sequencer of four slices
xsequencer vddd 0 clk rst_n read cross sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6
+ sel_in7 sel_in8 sel_in9 sel_in10 sel_in11 sel_in12 sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1
+ sel_inb2 sel_inb3 sel_inb4 sel_inb5 sel_inb6 sel_inb7 sel_inb8 sel_inb9 sel_inb10 sel_inb11
+ sel_inb12 sel_inb13 sel_inb14 sel_inb15 cal_in0 cal_in1 cal_in2 cal_in3 cal_in4 cal_in5 cal_in6
+ cal_in7 cal_in8 cal_in9 cal_in10 cal_in11 cal_in12 cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1
+ cal_inb2 cal_inb3 cal_inb4 cal_inb5 cal_inb6 cal_inb7 cal_inb8 cal_inb9 cal_inb10 cal_inb11
+ cal_inb12 cal_inb13 cal_inb14 cal_inb15 hi_in0 hi_in1 hi_in2 hi_in3 hi_inb0 hi_inb1 hi_inb2
+ hi_inb3 sh_in sh_inb park_in0 park_in1 park_in2 park_in3 park_inb0 park_inb1 park_inb2 park_inb3
+ ref_sel_in0 ref_sel_in1 ref_sel_inb0 ref_sel_inb1 strobe cal_done row0 row1 row2 row3 row4
+ xsel_in0 xsel_in1 xsel_in2 xsel_in3 xsel_inb0 xsel_inb1 xsel_inb2 xsel_inb3 xref_sel_in
+ xref_sel_inb cross_done column0 column1 column2 column3 sequencer_array_cosim
cstrobe strobe 0 5f
cdone cal_done 0 5f
ccross_done cross_done 0 5f

* array
xarray vdd vddd 0 pd0_0 pd0_1 pd0_2 pd0_3 pd0_4 pd0_5 pd0_6 pd0_7 pd0_8 pd0_9 pd0_10 pd0_11 pd0_12
+ pd0_13 pd0_14 pd0_15 pd1_0 pd1_1 pd1_2 pd1_3 pd1_4 pd1_5 pd1_6 pd1_7 pd1_8 pd1_9 pd1_10 pd1_11
+ pd1_12 pd1_13 pd1_14 pd1_15 pd2_0 pd2_1 pd2_2 pd2_3 pd2_4 pd2_5 pd2_6 pd2_7 pd2_8 pd2_9 pd2_10
+ pd2_11 pd2_12 pd2_13 pd2_14 pd2_15 pd3_0 pd3_1 pd3_2 pd3_3 pd3_4 pd3_5 pd3_6 pd3_7 pd3_8 pd3_9
+ pd3_10 pd3_11 pd3_12 pd3_13 pd3_14 pd3_15 iref_a ibias_a out0 out1 out2 out3 sel_in0 sel_in1
+ sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9 sel_in10 sel_in11 sel_in12
+ sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1 sel_inb2 sel_inb3 sel_inb4 sel_inb5 sel_inb6
+ sel_inb7 sel_inb8 sel_inb9 sel_inb10 sel_inb11 sel_inb12 sel_inb13 sel_inb14 sel_inb15 cal_in0
+ cal_in1 cal_in2 cal_in3 cal_in4 cal_in5 cal_in6 cal_in7 cal_in8 cal_in9 cal_in10 cal_in11
+ cal_in12 cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2 cal_inb3 cal_inb4 cal_inb5
+ cal_inb6 cal_inb7 cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12 cal_inb13 cal_inb14 cal_inb15
+ sh_in sh_inb ref_sel_in0 ref_sel_in1 ref_sel_inb0 ref_sel_inb1 hi_in0 hi_inb0 park_in0 park_inb0
+ xsel_in0 xsel_inb0 hi_in1 hi_inb1 park_in1 park_inb1 xsel_in1 xsel_inb1 hi_in2 hi_inb2 park_in2
+ park_inb2 xsel_in2 xsel_inb2 hi_in3 hi_inb3 park_in3 park_inb3 xsel_in3 xsel_inb3 xref_sel_in
+ xref_sel_inb array
cload0 out0 0 1p
cload1 out1 0 1p
cload2 out2 0 1p
cload3 out3 0 1p

* photodiodes, light in amperes
* Row 0 of every slice turns on after its calibration, the other rows stay dark.
xpd0_0 pd0_0 0 light0 photodiode
xpd0_1 pd0_1 0 dark photodiode
xpd0_2 pd0_2 0 dark photodiode
xpd0_3 pd0_3 0 dark photodiode
xpd0_4 pd0_4 0 dark photodiode
xpd0_5 pd0_5 0 dark photodiode
xpd0_6 pd0_6 0 dark photodiode
xpd0_7 pd0_7 0 dark photodiode
xpd0_8 pd0_8 0 dark photodiode
xpd0_9 pd0_9 0 dark photodiode
xpd0_10 pd0_10 0 dark photodiode
xpd0_11 pd0_11 0 dark photodiode
xpd0_12 pd0_12 0 dark photodiode
xpd0_13 pd0_13 0 dark photodiode
xpd0_14 pd0_14 0 dark photodiode
xpd0_15 pd0_15 0 dark photodiode
xpd1_0 pd1_0 0 light1 photodiode
xpd1_1 pd1_1 0 dark photodiode
xpd1_2 pd1_2 0 dark photodiode
xpd1_3 pd1_3 0 dark photodiode
xpd1_4 pd1_4 0 dark photodiode
xpd1_5 pd1_5 0 dark photodiode
xpd1_6 pd1_6 0 dark photodiode
xpd1_7 pd1_7 0 dark photodiode
xpd1_8 pd1_8 0 dark photodiode
xpd1_9 pd1_9 0 dark photodiode
xpd1_10 pd1_10 0 dark photodiode
xpd1_11 pd1_11 0 dark photodiode
xpd1_12 pd1_12 0 dark photodiode
xpd1_13 pd1_13 0 dark photodiode
xpd1_14 pd1_14 0 dark photodiode
xpd1_15 pd1_15 0 dark photodiode
xpd2_0 pd2_0 0 light2 photodiode
xpd2_1 pd2_1 0 dark photodiode
xpd2_2 pd2_2 0 dark photodiode
xpd2_3 pd2_3 0 dark photodiode
xpd2_4 pd2_4 0 dark photodiode
xpd2_5 pd2_5 0 dark photodiode
xpd2_6 pd2_6 0 dark photodiode
xpd2_7 pd2_7 0 dark photodiode
xpd2_8 pd2_8 0 dark photodiode
xpd2_9 pd2_9 0 dark photodiode
xpd2_10 pd2_10 0 dark photodiode
xpd2_11 pd2_11 0 dark photodiode
xpd2_12 pd2_12 0 dark photodiode
xpd2_13 pd2_13 0 dark photodiode
xpd2_14 pd2_14 0 dark photodiode
xpd2_15 pd2_15 0 dark photodiode
xpd3_0 pd3_0 0 light3 photodiode
xpd3_1 pd3_1 0 dark photodiode
xpd3_2 pd3_2 0 dark photodiode
xpd3_3 pd3_3 0 dark photodiode
xpd3_4 pd3_4 0 dark photodiode
xpd3_5 pd3_5 0 dark photodiode
xpd3_6 pd3_6 0 dark photodiode
xpd3_7 pd3_7 0 dark photodiode
xpd3_8 pd3_8 0 dark photodiode
xpd3_9 pd3_9 0 dark photodiode
xpd3_10 pd3_10 0 dark photodiode
xpd3_11 pd3_11 0 dark photodiode
xpd3_12 pd3_12 0 dark photodiode
xpd3_13 pd3_13 0 dark photodiode
xpd3_14 pd3_14 0 dark photodiode
xpd3_15 pd3_15 0 dark photodiode
vdark dark 0 0
vlight0 light0 0 pwl(0 0 207u 0 208u {light})
vlight1 light1 0 pwl(0 0 207u 0 208u {light})
vlight2 light2 0 pwl(0 0 207u 0 208u {light})
vlight3 light3 0 pwl(0 0 207u 0 208u {light})

* KLU, as in the column benches
.option klu

.control
save v(strobe) v(cal_done) v(cross_done) v(row0) v(row1) v(row2) v(row3) v(row4) v(column0) v(column1) v(hi_in0) v(hi_in1) v(hi_in2) v(hi_in3) v(out0) v(out1) v(out2) v(out3) v(light0) v(light1) v(light2) v(light3) v(vddd)
* ngspice lowers trtol to 1 in any deck with XSPICE devices; xtrtol gives back its default of 7.
set xtrtol = 7
tran 5n 796u 0 100n
rusage time totiter

* held samples for the post-processing
wrdata array_wave.txt v(strobe) v(cal_done) v(cross_done) v(row0) v(row1) v(row2) v(row3) v(row4) v(column0) v(column1) v(hi_in0) v(hi_in1) v(hi_in2) v(hi_in3) v(out0) v(out1) v(out2) v(out3) v(light0) v(light1) v(light2) v(light3) v(vddd)
.endc
.end
