* Sequencer drive
* The column's logic inputs come from the co-simulated sequencer. Supplies ramp over 10 us, and
* reset is released at 100 us, once the generator's 1 nA mirror has started (about 60 us). The
* clock must run while reset is held, because the simulated flops clear only on a clock edge when
* reset is low from time zero. It stops after clock_cycles periods from the start, and a bench
* may run it again for resume_cycles periods from resume_at.
.include $ROOT/tb/sequencer_cosim.sp

* supplies
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})

* clock
* The clock runs for eight periods, which clear the flops under reset, and pauses until eight
* periods before reset release. Every edge falls on the clock's 250 ns grid, so resume_at is the
* start of a period on it (125 ns + k * 250 ns). The clock is logic that only the sequencer sees:
* as a 2 ns pulse into an A/D bridge it cost about 20 time points a period where no output moved,
* and the bridge, which sees the threshold only at the solver's time points, moved some edges by up
* to 7 ns.
.include $ROOT/tb/sense_clock.sp
vclock_run clock_run 0 pwl(0 0 60n 0 60.2n 1 2060n 1 2060.2n 0 98060n 0 98060.2n 1
+ {98060e-9 + (clock_cycles - 392) * 250e-9} 1 {98060.2e-9 + (clock_cycles - 392) * 250e-9} 0
+ {resume_at - 65e-9} 0 {resume_at - 64.8e-9} 1
+ {resume_at - 65e-9 + resume_cycles * 250e-9} 1 {resume_at - 64.8e-9 + resume_cycles * 250e-9} 0)
xclock clock_run clk sense_clock

* reset and read through a standard cell output resistance
vrst rst_drive 0 pwl(0 0 100u 0 100.0002u {vddd})
rrst rst_drive rst_n 2k
vread read_drive 0 dc 0 pwl(0 0)
rread read_drive read 2k

* sequencer
xsequencer vddd 0 clk rst_n read sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7
+ sel_in8 sel_in9 sel_in10 sel_in11 sel_in12 sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1 sel_inb2
+ sel_inb3 sel_inb4 sel_inb5 sel_inb6 sel_inb7 sel_inb8 sel_inb9 sel_inb10 sel_inb11 sel_inb12
+ sel_inb13 sel_inb14 sel_inb15 cal_in0 cal_in1 cal_in2 cal_in3 cal_in4 cal_in5 cal_in6 cal_in7
+ cal_in8 cal_in9 cal_in10 cal_in11 cal_in12 cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2
+ cal_inb3 cal_inb4 cal_inb5 cal_inb6 cal_inb7 cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12
+ cal_inb13 cal_inb14 cal_inb15 hi_in hi_inb sh_in sh_inb park_in park_inb ref_sel_in0 ref_sel_in1
+ ref_sel_inb0 ref_sel_inb1 strobe cal_done row0 row1 row2 row3 row4
+ sequencer_cosim
cstrobe strobe 0 5f
cdone cal_done 0 5f
crow0 row0 0 5f
crow1 row1 0 5f
crow2 row2 0 5f
crow3 row3 0 5f
crow4 row4 0 5f
