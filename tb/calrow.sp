* Row 0 calibration with the sequencer
.param clock_cycles = 832
.param cal_rows = 16
.include $ROOT/tb/column_bench.sp
.include $ROOT/tb/sequencer_drive.sp

.control
save v(strobe) v(hi_in) v(out) v(vddd) v(rst_n) v(cal_in0) i(vdd) i(vddd) v(vdd)
* A 25 ns step limit moved no held sample by more than 0.3 uV against 10 ns.
tran 5n 209u 0 25n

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
wrdata calrow_wave.txt v(strobe) v(hi_in) v(out) v(vddd)
.endc
.end
