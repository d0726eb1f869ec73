* Row 0 calibration, reference phase and two frames with the sequencer
* Row 0 calibrates from 100 us, the reference phase follows from 206.6 us and cal_done rises at
* 310.9 us. The first frame is read from 311 us. The clock then stops, so the idle wait costs few
* time points, and runs again for the second frame from 393 us, whose reference reads come 100.5
* us after the last baseline strobe of the same row.
.param clock_cycles = 1320
.param resume_at = 392.125u
.param resume_cycles = 80
.param cal_rows = 1
.include $ROOT/tb/column_bench.sp
.include $ROOT/tb/sequencer_drive.sp

* KLU, not Sparse: at ss_cold Sparse's pivoting filled the matrix in, and factoring took nine
* times as long as at tt. KLU solves the same time points with the same Newton iterations.
.option klu
.csparam logic_high = {vddd}

.control
set high = "$&logic_high"
alter @vread[pwl] = [ 0 0 311u 0 311.0002u $high 329.5u $high 329.5002u 0 393u 0 393.0002u $high 411.5u $high 411.5002u 0 ]

save v(strobe) v(hi_in) v(out) v(vddd) v(rst_n) v(cal_in0) v(cal_done) v(row0) v(row1) v(row2) v(row3) v(row4) i(vdd) i(vddd) v(vdd)
* A 100 ns step limit moved no held sample of row 0 by more than 1.2 uV against 25 ns.
* ngspice lowers trtol to 1 in any deck with XSPICE devices; xtrtol gives back its default of 7,
* which every bench without the sequencer runs at. Over the first row's 32 strobes at 100 nA it
* moved no held sample by more than 1.4 uV and took 30 % fewer time points.
set xtrtol = 7
tran 5n 412u 0 100n
rusage time totiter

* row time from reset release to the end of row 0
let half = 0.5 * v(vddd)[length(v(vddd)) - 1]
meas tran released when v(rst_n) = $&half rise=1
meas tran row_end when v(cal_in0) = $&half fall=1
let row_us = (row_end - released) * 1e6
echo "row_us = $&row_us"

* supply power over the row
let supply_power = -(v(vdd) * i(vdd) + v(vddd) * i(vddd))
meas tran power_w avg supply_power from=$&released to=$&row_end
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"

* held samples for the correction code
wrdata calrow_wave.txt v(strobe) v(hi_in) v(out) v(vddd) v(cal_done) v(row0) v(row1) v(row2) v(row3) v(row4)
.endc
.end
