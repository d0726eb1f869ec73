* Row-select settling of the column readout
.include $ROOT/tb/column_bench.sp
.include $ROOT/tb/static_logic.sp

* KLU, not Sparse: at ss_cold Sparse's pivoting filled the matrix in, and factoring took nine
* times as long as at tt. KLU solves the same time points with the same Newton iterations.
.option klu

.csparam logic_high = {vddd}

.control
set high = "$&logic_high"
save v(out)

* Light row 0 at 1 uA, row 1 at 100 pA, row 2 at 1 nA and rows 4 and 5 at 3 nA and 5 nA. Rows 3
* and 6 stay dark, with their photodiodes' dark current alone.
alter vlight0 dc = 1e-6
alter @vlight0[pwl] = [ 0 1e-6 ]
alter vlight1 dc = 1e-10
alter @vlight1[pwl] = [ 0 1e-10 ]
alter vlight2 dc = 1e-9
alter @vlight2[pwl] = [ 0 1e-9 ]
alter vlight4 dc = 3e-9
alter @vlight4[pwl] = [ 0 3e-9 ]
alter vlight5 dc = 5e-9
alter @vlight5[pwl] = [ 0 5e-9 ]

* Hold 750 ns after the start and read 1 us after it, the select-to-hold and select-to-read
* times of readout. The read falls on the edge that ends the hold, before the level shifter
* has turned the switch on again.
alter @vsh[pwl] = [ 0 $high 750n $high 750.15n 0 1000n 0 1000.15n $high ]
alter @vshb[pwl] = [ 0 0 750n 0 750.15n $high 1000n $high 1000.15n 0 ]

* reference runs, each row selected from the operating point
foreach row 0 1 2 4 5
  alter vsel{$row} dc = $high
  alter @vsel{$row}[pwl] = [ 0 $high ]
  alter vselb{$row} dc = 0
  alter @vselb{$row}[pwl] = [ 0 0 ]
  tran 2n 1005n 0 10n
  let held = -1
  meas tran held find v(out) at=1000n
  set reference{$row} = "$&held"
  alter vsel{$row} dc = 0
  alter @vsel{$row}[pwl] = [ 0 0 ]
  alter vselb{$row} dc = $high
  alter @vselb{$row}[pwl] = [ 0 $high ]
  destroy all
end

* Select each row for 1 us, hold it 750 ns after its select and release the hold with the next
* select, as the sequencer does. Row 0 stays selected from 3 us to 17 us, so rows 1 and 2 come
* back after 15 us deselected. A dark row precedes each of the 3 nA and 5 nA rows, the largest
* down-steps that end on a dim row.
alter @vsh[pwl] = [ 0 $high 1750n $high 1750.15n 0 2000n 0 2000.15n $high 2750n $high 2750.15n 0
+ 3000n 0 3000.15n $high 3750n $high 3750.15n 0 4000n 0 4000.15n $high 17750n $high 17750.15n 0
+ 18000n 0 18000.15n $high 18750n $high 18750.15n 0 19000n 0 19000.15n $high 19750n $high 19750.15n
+ 0 20000n 0 20000.15n $high 21750n $high 21750.15n 0 22000n 0 22000.15n $high 23750n $high
+ 23750.15n 0 24000n 0 24000.15n $high 24005n $high ]
alter @vshb[pwl] = [ 0 0 1750n 0 1750.15n $high 2000n $high 2000.15n 0 2750n 0 2750.15n $high 3000n
+ $high 3000.15n 0 3750n 0 3750.15n $high 4000n $high 4000.15n 0 17750n 0 17750.15n $high 18000n
+ $high 18000.15n 0 18750n 0 18750.15n $high 19000n $high 19000.15n 0 19750n 0 19750.15n $high
+ 20000n $high 20000.15n 0 21750n 0 21750.15n $high 22000n $high 22000.15n 0 23750n 0 23750.15n
+ $high 24000n $high 24000.15n 0 24005n 0 ]
alter @vsel0[pwl] = [ 0 $high 1000n $high 1000.15n 0 3000n 0 3000.15n $high 17000n $high 17000.15n 0
+ 18000n 0 18000.15n $high 19000n $high 19000.15n 0 24005n 0 ]
alter @vselb0[pwl] = [ 0 0 1000n 0 1000.15n $high 3000n $high 3000.15n 0 17000n 0 17000.15n $high
+ 18000n $high 18000.15n 0 19000n 0 19000.15n $high 24005n $high ]
alter @vsel1[pwl] = [ 0 0 1000n 0 1000.15n $high 2000n $high 2000.15n 0 17000n 0 17000.15n $high
+ 18000n $high 18000.15n 0 24005n 0 ]
alter @vselb1[pwl] = [ 0 $high 1000n $high 1000.15n 0 2000n 0 2000.15n $high 17000n $high 17000.15n
+ 0 18000n 0 18000.15n $high 24005n $high ]
alter @vsel2[pwl] = [ 0 0 2000n 0 2000.15n $high 3000n $high 3000.15n 0 19000n 0 19000.15n $high
+ 20000n $high 20000.15n 0 24005n 0 ]
alter @vselb2[pwl] = [ 0 $high 2000n $high 2000.15n 0 3000n 0 3000.15n $high 19000n $high 19000.15n
+ 0 20000n 0 20000.15n $high 24005n $high ]
alter @vsel3[pwl] = [ 0 0 20000n 0 20000.15n $high 21000n $high 21000.15n 0 24005n 0 ]
alter @vselb3[pwl] = [ 0 $high 20000n $high 20000.15n 0 21000n 0 21000.15n $high 24005n $high ]
alter @vsel4[pwl] = [ 0 0 21000n 0 21000.15n $high 22000n $high 22000.15n 0 24005n 0 ]
alter @vselb4[pwl] = [ 0 $high 21000n $high 21000.15n 0 22000n 0 22000.15n $high 24005n $high ]
alter @vsel5[pwl] = [ 0 0 23000n 0 23000.15n $high 24005n $high ]
alter @vselb5[pwl] = [ 0 $high 23000n $high 23000.15n 0 24005n 0 ]
alter @vsel6[pwl] = [ 0 0 22000n 0 22000.15n $high 23000n $high 23000.15n 0 24005n 0 ]
alter @vselb6[pwl] = [ 0 $high 22000n $high 22000.15n 0 23000n 0 23000.15n $high 24005n $high ]
alter vsel0 dc = $high
alter vselb0 dc = 0
tran 2n 24005n 0 10n

* read 1 us after each select, or keep -1 where a read fails
let held_up_long = -1
let held_down_long = -1
let held_down_1n = -1
let held_up_15us = -1
let held_down_100p = -1
let held_up_1n_15us = -1
let held_down_dark_3n = -1
let held_down_dark_5n = -1
meas tran held_up_long find v(out) at=2000n
meas tran held_down_long find v(out) at=3000n
meas tran held_down_1n find v(out) at=4000n
meas tran held_up_15us find v(out) at=18000n
meas tran held_down_100p find v(out) at=19000n
meas tran held_up_1n_15us find v(out) at=20000n
meas tran held_down_dark_3n find v(out) at=22000n
meas tran held_down_dark_5n find v(out) at=24000n

* Refuse the figures when a run or a read failed, or when out does not follow the rows. Rows 0 and 1
* are four decades of light apart, so their references differ by far more than 10 mV on any column
* that reads its rows, and a stuck out would otherwise pass as settled.
let spread = abs($reference0 - $reference1)
if $reference0 < 0 or $reference1 < 0 or $reference2 < 0 or $reference4 < 0 or $reference5 < 0
+ or held_up_long < 0 or held_down_long < 0 or held_down_1n < 0 or held_up_15us < 0
+ or held_down_100p < 0 or held_up_1n_15us < 0 or held_down_dark_3n < 0 or held_down_dark_5n < 0
+ or spread < 0.01
  echo "error: out not read from every row"
  quit 1
end

* errors against the references, each read 1 us after its select
let error_up_long = 1000 * abs(held_up_long - $reference1)
echo "error_up_long_mv = $&error_up_long"
let error_down_long = 1000 * abs(held_down_long - $reference2)
echo "error_down_long_mv = $&error_down_long"
let error_down_1n = 1000 * abs(held_down_1n - $reference0)
echo "error_down_1n_mv = $&error_down_1n"
let error_up_15us = 1000 * abs(held_up_15us - $reference1)
echo "error_up_15us_mv = $&error_up_15us"
let error_down_100p = 1000 * abs(held_down_100p - $reference0)
echo "error_down_100p_mv = $&error_down_100p"
let error_up_1n_15us = 1000 * abs(held_up_1n_15us - $reference2)
echo "error_up_1n_15us_mv = $&error_up_1n_15us"
let error_down_dark_3n = 1000 * abs(held_down_dark_3n - $reference4)
echo "error_down_dark_3n_mv = $&error_down_dark_3n"
let error_down_dark_5n = 1000 * abs(held_down_dark_5n - $reference5)
echo "error_down_dark_5n_mv = $&error_down_dark_5n"
let error_mv = error_up_long
if error_down_long > error_mv
  let error_mv = error_down_long
end
if error_down_1n > error_mv
  let error_mv = error_down_1n
end
if error_up_15us > error_mv
  let error_mv = error_up_15us
end
if error_down_100p > error_mv
  let error_mv = error_down_100p
end
if error_up_1n_15us > error_mv
  let error_mv = error_up_1n_15us
end
if error_down_dark_3n > error_mv
  let error_mv = error_down_dark_3n
end
if error_down_dark_5n > error_mv
  let error_mv = error_down_dark_5n
end
echo "error_mv = $&error_mv"
.endc
.end
