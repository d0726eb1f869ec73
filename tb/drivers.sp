* Level shifters from 1.2 V logic edges
.include $ROOT/cells/drivers.sp

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* logic edges, true and complement, 0.2 ns
vtrue true 0 pulse(0 {vddd} 20n 0.2n 0.2n 50n 200n)
vcomplement complement 0 pulse({vddd} 0 20n 0.2n 0.2n 50n 200n)

* every input through its own 2 kOhm
rsel_in0 true sel_in0 2k
rsel_inb0 complement sel_inb0 2k
rsel_in1 true sel_in1 2k
rsel_inb1 complement sel_inb1 2k
rsel_in2 true sel_in2 2k
rsel_inb2 complement sel_inb2 2k
rsel_in3 true sel_in3 2k
rsel_inb3 complement sel_inb3 2k
rsel_in4 true sel_in4 2k
rsel_inb4 complement sel_inb4 2k
rsel_in5 true sel_in5 2k
rsel_inb5 complement sel_inb5 2k
rsel_in6 true sel_in6 2k
rsel_inb6 complement sel_inb6 2k
rsel_in7 true sel_in7 2k
rsel_inb7 complement sel_inb7 2k
rsel_in8 true sel_in8 2k
rsel_inb8 complement sel_inb8 2k
rsel_in9 true sel_in9 2k
rsel_inb9 complement sel_inb9 2k
rsel_in10 true sel_in10 2k
rsel_inb10 complement sel_inb10 2k
rsel_in11 true sel_in11 2k
rsel_inb11 complement sel_inb11 2k
rsel_in12 true sel_in12 2k
rsel_inb12 complement sel_inb12 2k
rsel_in13 true sel_in13 2k
rsel_inb13 complement sel_inb13 2k
rsel_in14 true sel_in14 2k
rsel_inb14 complement sel_inb14 2k
rsel_in15 true sel_in15 2k
rsel_inb15 complement sel_inb15 2k
rcal_in0 true cal_in0 2k
rcal_inb0 complement cal_inb0 2k
rcal_in1 true cal_in1 2k
rcal_inb1 complement cal_inb1 2k
rcal_in2 true cal_in2 2k
rcal_inb2 complement cal_inb2 2k
rcal_in3 true cal_in3 2k
rcal_inb3 complement cal_inb3 2k
rcal_in4 true cal_in4 2k
rcal_inb4 complement cal_inb4 2k
rcal_in5 true cal_in5 2k
rcal_inb5 complement cal_inb5 2k
rcal_in6 true cal_in6 2k
rcal_inb6 complement cal_inb6 2k
rcal_in7 true cal_in7 2k
rcal_inb7 complement cal_inb7 2k
rcal_in8 true cal_in8 2k
rcal_inb8 complement cal_inb8 2k
rcal_in9 true cal_in9 2k
rcal_inb9 complement cal_inb9 2k
rcal_in10 true cal_in10 2k
rcal_inb10 complement cal_inb10 2k
rcal_in11 true cal_in11 2k
rcal_inb11 complement cal_inb11 2k
rcal_in12 true cal_in12 2k
rcal_inb12 complement cal_inb12 2k
rcal_in13 true cal_in13 2k
rcal_inb13 complement cal_inb13 2k
rcal_in14 true cal_in14 2k
rcal_inb14 complement cal_inb14 2k
rcal_in15 true cal_in15 2k
rcal_inb15 complement cal_inb15 2k
rhi_in true hi_in 2k
rhi_inb complement hi_inb 2k
rsh_in true sh_in 2k
rsh_inb complement sh_inb 2k
rpark_in true park_in 2k
rpark_inb complement park_inb 2k
rref_sel_in0 true ref_sel_in0 2k
rref_sel_inb0 complement ref_sel_inb0 2k
rref_sel_in1 true ref_sel_in1 2k
rref_sel_inb1 complement ref_sel_inb1 2k

* the 37 shifters and the two complements
xdut vdd 0 vddd sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9
+ sel_in10 sel_in11 sel_in12 sel_in13 sel_in14 sel_in15 sel_inb0 sel_inb1 sel_inb2 sel_inb3 sel_inb4
+ sel_inb5 sel_inb6 sel_inb7 sel_inb8 sel_inb9 sel_inb10 sel_inb11 sel_inb12 sel_inb13 sel_inb14
+ sel_inb15 cal_in0 cal_in1 cal_in2 cal_in3 cal_in4 cal_in5 cal_in6 cal_in7 cal_in8 cal_in9 cal_in10
+ cal_in11 cal_in12 cal_in13 cal_in14 cal_in15 cal_inb0 cal_inb1 cal_inb2 cal_inb3 cal_inb4 cal_inb5
+ cal_inb6 cal_inb7 cal_inb8 cal_inb9 cal_inb10 cal_inb11 cal_inb12 cal_inb13 cal_inb14 cal_inb15
+ hi_in hi_inb sh_in sh_inb park_in park_inb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12
+ cal13 cal14 cal15 hi hi_b sh sh_b park ref_sel_in0 ref_sel_in1 ref_sel_inb0 ref_sel_inb1 ref_sel0
+ ref_sel1 drivers

* 50 fF on every output
csel0 sel0 0 50f
csel1 sel1 0 50f
csel2 sel2 0 50f
csel3 sel3 0 50f
csel4 sel4 0 50f
csel5 sel5 0 50f
csel6 sel6 0 50f
csel7 sel7 0 50f
csel8 sel8 0 50f
csel9 sel9 0 50f
csel10 sel10 0 50f
csel11 sel11 0 50f
csel12 sel12 0 50f
csel13 sel13 0 50f
csel14 sel14 0 50f
csel15 sel15 0 50f
ccal0 cal0 0 50f
ccal1 cal1 0 50f
ccal2 cal2 0 50f
ccal3 cal3 0 50f
ccal4 cal4 0 50f
ccal5 cal5 0 50f
ccal6 cal6 0 50f
ccal7 cal7 0 50f
ccal8 cal8 0 50f
ccal9 cal9 0 50f
ccal10 cal10 0 50f
ccal11 cal11 0 50f
ccal12 cal12 0 50f
ccal13 cal13 0 50f
ccal14 cal14 0 50f
ccal15 cal15 0 50f
chi hi 0 50f
chi_b hi_b 0 50f
csh sh 0 50f
csh_b sh_b 0 50f
cpark park 0 50f
cref_sel0 ref_sel0 0 50f
cref_sel1 ref_sel1 0 50f

.control
set noaskquit
save true complement vdd vddd vdd#branch sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14
+ cal15 hi hi_b sh sh_b park ref_sel0 ref_sel1
* The step limit is 100 ps, and the solver's own error control resolves the edges. Against the
* default limit of one print step (10 ps) it took a sixth of the time points, and moved every
* delay by 1.4 ps at most and the select-to-hold skew by 0.4 ps.
tran 10p 160n 0 100p
let half_vdd = mean(v(vdd)) / 2
let half_vddd = mean(v(vddd)) / 2
let low_vdd = mean(v(vdd)) / 10
let high_vdd = 9 * low_vdd

* find the logic edges
let input_rise = -1
let input_fall = -1
meas tran input_rise when v(true) = half_vddd rise = 1
meas tran input_fall when v(true) = half_vddd fall = 1
if input_rise <= 0 or input_fall <= input_rise
  echo "error: logic edges not found"
  quit 1
end

* time each output, the two complements with their edges swapped
let worst_rise = 0
let worst_fall = 0
let worst_swing = 1000
let worst_edge = 0
foreach output sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 hi sh park ref_sel0 ref_sel1 hi_b sh_b
  let out_rise = -1
  let out_fall = -1
  let out_high = -1
  let out_low = -1
  meas tran out_rise when v($output) = half_vdd rise = 1
  meas tran out_fall when v($output) = half_vdd fall = 1
  let rise_10 = -1
  let rise_90 = -1
  let fall_90 = -1
  let fall_10 = -1
  meas tran rise_10 when v($output) = low_vdd rise = 1
  meas tran rise_90 when v($output) = high_vdd rise = 1
  meas tran fall_90 when v($output) = high_vdd fall = 1
  meas tran fall_10 when v($output) = low_vdd fall = 1
  let edge_rise = 1e9 * (rise_90 - rise_10)
  let edge_fall = 1e9 * (fall_10 - fall_90)
  if $output eq hi_b or $output eq sh_b
    let delay_rise = 1e9 * (out_rise - input_fall)
    let delay_fall = 1e9 * (out_fall - input_rise)
    meas tran out_high find v($output) at = 150n
    meas tran out_low find v($output) at = 65n
  else
    let delay_rise = 1e9 * (out_rise - input_rise)
    let delay_fall = 1e9 * (out_fall - input_fall)
    meas tran out_high find v($output) at = 65n
    meas tran out_low find v($output) at = 150n
  end
  let swing = out_high - out_low
  if out_rise <= 0 or out_fall <= 0 or delay_rise <= 0 or delay_fall <= 0 or out_low < -0.1 or rise_10 <= 0 or fall_90 <= 0 or edge_rise <= 0 or edge_fall <= 0
    echo "error: $output does not follow its input"
    quit 1
  end
  if delay_rise > worst_rise
    let worst_rise = delay_rise
  end
  if delay_fall > worst_fall
    let worst_fall = delay_fall
  end
  if edge_rise > worst_edge
    let worst_edge = edge_rise
  end
  if edge_fall > worst_edge
    let worst_edge = edge_fall
  end
  if swing < worst_swing
    let worst_swing = swing
  end
end

* compare sh with sh_b at both edges
let sh_rise = -1
let sh_fall = -1
let sh_b_rise = -1
let sh_b_fall = -1
meas tran sh_rise when v(sh) = half_vdd rise = 1
meas tran sh_fall when v(sh) = half_vdd fall = 1
meas tran sh_b_rise when v(sh_b) = half_vdd rise = 1
meas tran sh_b_fall when v(sh_b) = half_vdd fall = 1
let skew_open = 1e9 * (sh_b_fall - sh_rise)
let skew_close = 1e9 * (sh_b_rise - sh_fall)
echo "sh_b against sh: $&skew_open ns as sh rises, $&skew_close ns as sh falls"
let skew_sh = abs(skew_open)
if abs(skew_close) > skew_sh
  let skew_sh = abs(skew_close)
end

* take idle supply current in both states after the edges settle
let idle_high = 0
let idle_low = 0
meas tran idle_high avg i(vdd) from = 50n to = 68n
meas tran idle_low avg i(vdd) from = 130n to = 158n
let static = 1e6 * abs(idle_high)
if abs(idle_low) * 1e6 > static
  let static = 1e6 * abs(idle_low)
end
if idle_high = 0 or idle_low = 0
  echo "error: idle current not measured"
  quit 1
end

* report
echo "delay_rise_ns = $&worst_rise"
echo "delay_fall_ns = $&worst_fall"
echo "edge_ns = $&worst_edge"
echo "swing_v = $&worst_swing"
echo "static_ua = $&static"
echo "skew_sh_ns = $&skew_sh"
.endc
.end
