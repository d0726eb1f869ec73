* Cross pass of four slices with the sequencer
.include $ROOT/tb/photodiode.sp

* levels above the listed blocks
.include $ROOT/cells/drivers.sp
.include $ROOT/cells/buffer.sp
.include $ROOT/tb/sequencer_array_cosim.sp
.include $ROOT/tb/sense_clock.sp

* build without pixel rows
.param cal_rows = 0

* supplies and bench references
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
iref_a iref_a 0 1u
ibias_a ibias_a 0 1u

* clock (tb/sense_clock.sp), and reset, read and cross request through a standard cell output
* resistance
* The clock pauses from 2 us to 98 us as in the column benches, and reset is released at 100 us,
* once every generator's 1 nA mirror has started. cal_done rises near 205 us. The request comes
* at 207 us, the pass ends near 671.5 us, and read, high since 300 us, then starts one frame.
vclock_run clock_run 0 pwl(0 0 60n 0 60.2n 1 2060n 1 2060.2n 0 98060n 0 98060.2n 1 692060n 1 692060.2n 0)
xclock clock_run clk sense_clock
vrst rst_drive 0 pwl(0 0 100u 0 100.0002u {vddd})
rrst rst_drive rst_n 2k
vread read_drive 0 pwl(0 0 300u 0 300.0002u {vddd})
rread read_drive read 2k
vcross cross_drive 0 pwl(0 0 207.1u 0 207.1002u {vddd} 208.1u {vddd} 208.1002u 0)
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

* shared row lines that the bench switches
* Rows 1 to 15 are not built, so their shifters would switch nothing.
xsel0 vdd 0 vddd sel_in0 sel_inb0 sel0 levelshift
xcal0 vdd 0 vddd cal_in0 cal_inb0 cal0 levelshift
xref_sel0 vdd 0 vddd ref_sel_in0 ref_sel_inb0 ref_sel0 levelshift
xref_sel1 vdd 0 vddd ref_sel_in1 ref_sel_inb1 ref_sel1 levelshift
xsh vdd 0 vddd sh_in sh_inb sh sh_b hold_driver
xxref_sel vdd 0 vddd xref_sel_in xref_sel_inb xref_sel levelshift

* bias distribution
xbias vdd 0 iref_a ibias_a iref0 iref1 iref2 iref3 ibias0 ibias1 ibias2 ibias3 biasdist

* one slice's generator and its column
* The generator with its calline, the park row and the 1 nA reference row as in the core, and
* row 0 at dark. Rows 1 to 15 are lumped: their calibration switches into calline's capacitance
* as in xcal, their select drains into col's.
.subckt xpass_slice vdd vddd hi_in hi_inb park_in park_inb xsel_in xsel_inb sel0 cal0 ref_sel0
+ ref_sel1 iref ibias col vbn ibuf xbus
xdrivers vdd 0 vddd hi_in hi_inb park_in park_inb hi hi_b park slice_drivers
xxsel vdd 0 vddd xsel_in xsel_inb xsel levelshift
xgen vdd 0 iref calline hi hi_b ref_line xsel xbus calgen
xpark vdd 0 park_node col calline ref_sel0 park vbn pixel
xref1 vdd 0 ref1_node col ref_line ref_sel1 vdd vbn pixel
xrow0 vdd 0 pd0 col calline sel0 cal0 vbn pixel
xpd0 pd0 0 dark photodiode
vdark dark 0 0
xload vdd 0 ibias vbn ibuf colload
ccalline calline 0 55f
ccol col 0 10f
cwcol col 0 5f
cwvbn vbn 0 45f
cwhi hi 0 15f
cwhi_b hi_b 0 15f
cwpark park 0 15f
cwxsel xsel 0 15f
cwref_line ref_line 0 5f
.ends xpass_slice

xslice0 vdd vddd hi_in0 hi_inb0 park_in0 park_inb0 xsel_in0 xsel_inb0 sel0 cal0 ref_sel0 ref_sel1
+ iref0 ibias0 col0 vbn0 ibuf0 xbus xpass_slice
xslice1 vdd vddd hi_in1 hi_inb1 park_in1 park_inb1 xsel_in1 xsel_inb1 sel0 cal0 ref_sel0 ref_sel1
+ iref1 ibias1 col1 vbn1 ibuf1 xbus xpass_slice
xslice2 vdd vddd hi_in2 hi_inb2 park_in2 park_inb2 xsel_in2 xsel_inb2 sel0 cal0 ref_sel0 ref_sel1
+ iref2 ibias2 col2 vbn2 ibuf2 xbus xpass_slice
xslice3 vdd vddd hi_in3 hi_inb3 park_in3 park_inb3 xsel_in3 xsel_inb3 sel0 cal0 ref_sel0 ref_sel1
+ iref3 ibias3 col3 vbn3 ibuf3 xbus xpass_slice

* reference pixel on column 0
xref vdd 0 xref_node col0 xbus xref_sel vdd vbn0 pixel

* column 0's readout
* Slices 1 to 3 are read at col as the hold closes, since only the reference rows' return is
* judged there, and three more holds and buffers would add about a sixth to the bench's time.
xhold vdd 0 col0 held sh sh_b sample_hold
xbuffer vdd 0 held out0 ibuf0 buffer
cload out0 0 1p

* wire loads of the shared lines
* Each slice adds its own share of a row line, as the slice carries it in the array.
cwsel0 sel0 0 20f
cwcal0 cal0 0 20f
cwref_sel0 ref_sel0 0 20f
cwref_sel1 ref_sel1 0 20f
cwsh sh 0 60f
cwsh_b sh_b 0 60f
cwxbus xbus 0 17.6f
cwxref_sel xref_sel 0 5f

* KLU, as in the column benches
.option klu

.control
save v(strobe) v(cal_done) v(cross_done) v(row0) v(row1) v(row2) v(row3) v(row4) v(column0) v(column1) v(hi_in0) v(hi_in1) v(hi_in2) v(hi_in3) v(out0) v(col1) v(col2) v(col3) v(vddd) v(xref_node) v(xbus)
* ngspice lowers trtol to 1 in any deck with XSPICE devices; xtrtol gives back its default of 7.
set xtrtol = 7
tran 5n 692u 0 100n
rusage time totiter

* held samples for the post-processing
wrdata xpass_wave.txt v(strobe) v(cal_done) v(cross_done) v(row0) v(row1) v(row2) v(row3) v(row4) v(column0) v(column1) v(hi_in0) v(hi_in1) v(hi_in2) v(hi_in3) v(out0) v(col1) v(col2) v(col3) v(vddd)
.endc
.end
