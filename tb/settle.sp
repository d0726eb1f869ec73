* Row-select settling of the column readout
.include $ROOT/tb/column_bench.sp
.include $ROOT/tb/static_logic.sp

.csparam logic_high = {vddd}

.control
set high = "$&logic_high"

* photocurrents: row 0 at 1 uA, row 1 at 100 pA, row 2 at 1 nA
alter vlight0 dc = 1e-6
alter @vlight0[pwl] = [ 0 1e-6 ]
alter vlight1 dc = 1e-10
alter @vlight1[pwl] = [ 0 1e-10 ]
alter vlight2 dc = 1e-9
alter @vlight2[pwl] = [ 0 1e-9 ]

* hold for 250 ns at 1 us after each select
alter @vsh[pwl] = [ 0u $high 2.25u $high 2.2502u 0 2.5u 0 2.5002u $high 3.5u $high 3.5002u 0 3.75u 0 3.7502u $high 4.75u $high 4.7502u 0 5u 0 5.0002u $high 18.5u $high 18.5002u 0 18.75u 0 18.7502u $high 19.75u $high 19.7502u 0 20u 0 20.0002u $high 21u $high 21.0002u 0 21.25u 0 21.2502u $high 30u $high ]
alter @vshb[pwl] = [ 0u 0 2.25u 0 2.2502u $high 2.5u $high 2.5002u 0 3.5u 0 3.5002u $high 3.75u $high 3.7502u 0 4.75u 0 4.7502u $high 5u $high 5.0002u 0 18.5u 0 18.5002u $high 18.75u $high 18.7502u 0 19.75u 0 19.7502u $high 20u $high 20.0002u 0 21u 0 21.0002u $high 21.25u $high 21.2502u 0 30u 0 ]

* reference runs, each row selected from the start
alter @vsel0[pwl] = [ 0 $high ]
alter @vselb0[pwl] = [ 0 0 ]
alter @vsel1[pwl] = [ 0 0 ]
alter @vselb1[pwl] = [ 0 $high ]
alter @vsel2[pwl] = [ 0 0 ]
alter @vselb2[pwl] = [ 0 $high ]
tran 2n 2.6u 0 10n
meas tran reference0 find v(out) at=2.49u
set reference0 = "$&reference0"

alter @vsel0[pwl] = [ 0 0 ]
alter @vselb0[pwl] = [ 0 $high ]
alter @vsel1[pwl] = [ 0 $high ]
alter @vselb1[pwl] = [ 0 0 ]
alter @vsel2[pwl] = [ 0 0 ]
alter @vselb2[pwl] = [ 0 $high ]
tran 2n 2.6u 0 10n
meas tran reference1 find v(out) at=2.49u
set reference1 = "$&reference1"

alter @vsel0[pwl] = [ 0 0 ]
alter @vselb0[pwl] = [ 0 $high ]
alter @vsel1[pwl] = [ 0 0 ]
alter @vselb1[pwl] = [ 0 $high ]
alter @vsel2[pwl] = [ 0 $high ]
alter @vselb2[pwl] = [ 0 0 ]
tran 2n 2.6u 0 10n
meas tran reference2 find v(out) at=2.49u
set reference2 = "$&reference2"

* step run
alter @vsel0[pwl] = [ 0u $high 1.25u $high 1.2502u 0 3.75u 0 3.7502u $high 17.5u $high 17.5002u 0 18.75u 0 18.7502u $high 20u $high 20.0002u 0 21.3u 0 ]
alter @vselb0[pwl] = [ 0u 0 1.25u 0 1.2502u $high 3.75u $high 3.7502u 0 17.5u 0 17.5002u $high 18.75u $high 18.7502u 0 20u 0 20.0002u $high 21.3u $high ]
alter @vsel1[pwl] = [ 0u 0 1.25u 0 1.2502u $high 2.5u $high 2.5002u 0 17.5u 0 17.5002u $high 18.75u $high 18.7502u 0 21.3u 0 ]
alter @vselb1[pwl] = [ 0u $high 1.25u $high 1.2502u 0 2.5u 0 2.5002u $high 17.5u $high 17.5002u 0 18.75u 0 18.7502u $high 21.3u $high ]
alter @vsel2[pwl] = [ 0u 0 2.5u 0 2.5002u $high 3.75u $high 3.7502u 0 20u 0 20.0002u $high 30u $high ]
alter @vselb2[pwl] = [ 0u $high 2.5u $high 2.5002u 0 3.75u 0 3.7502u $high 20u $high 20.0002u 0 30u 0 ]
tran 2n 21.3u 0 10n

* errors against the references
meas tran held_up_long find v(out) at=2.49u
let error_up_long = 1000 * abs(held_up_long - $reference1)
echo "error_up_long_mv = $&error_up_long"
meas tran held_down_long find v(out) at=3.74u
let error_down_long = 1000 * abs(held_down_long - $reference2)
echo "error_down_long_mv = $&error_down_long"
meas tran held_down_1n find v(out) at=4.99u
let error_down_1n = 1000 * abs(held_down_1n - $reference0)
echo "error_down_1n_mv = $&error_down_1n"
meas tran held_up_15us find v(out) at=18.74u
let error_up_15us = 1000 * abs(held_up_15us - $reference1)
echo "error_up_15us_mv = $&error_up_15us"
meas tran held_down_100p find v(out) at=19.99u
let error_down_100p = 1000 * abs(held_down_100p - $reference0)
echo "error_down_100p_mv = $&error_down_100p"
meas tran held_up_1n_15us find v(out) at=21.24u
let error_up_1n_15us = 1000 * abs(held_up_1n_15us - $reference2)
echo "error_up_1n_15us_mv = $&error_up_1n_15us"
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
echo "error_mv = $&error_mv"
.endc
.end
