* Static sixteen-row sweep of the column
.include $ROOT/tb/column_bench.sp

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* point counter
* One dc sweep of vpoint walks all 954 points from -12 to 941, so that a point starts from the
* solution of the one before wherever Newton can reach it from there. Points -12 and -10 read the
* 100 nA and the 1 nA reference row with every row dark and deselected, and points -9 to -1 hand
* the column over to row 0. Row r owns points 20r to 20r+19 (the last row only the first ten).
* Its photocurrent rises from 10 pA to 1 uA in half decades above 100 pA at points 20r to 20r+9.
* The points after them, which are not read, take the row back down to 10 pA, light the next row
* at 100 fA, 1 pA and 10 pA, select both rows and then the next row alone. Points 310+21r and
* 941-21r are row r's 100 nA and 1 nA calibration points at dark, with rows 0 to 15 at 100 nA and
* then rows 15 to 0 at 1 nA. The ac value of vpoint only serves as the input that a noise
* analysis must name. Every drive is a step function of the point, so no signal reaches the
* circuit from it.
vpoint point 0 dc 0 ac 1
.func inside(x, first, last) {x > first - 0.5 && x < last + 0.5}

* calibration handover
* A calibration switch that carries current does not open from the point before, because the
* model has no voltage limiting and the 3.3 V gate step throws Newton far off. The twenty points
* after a calibration point light its row and the next one together up to 1 mA, close the next
* switch as both rows are selected, and open the old switch as the old row is deselected. At
* 1 mA both pixel nodes sit within a few millivolts of calline, so the old switch opens with
* almost no current. Both rows then go dark through 10 uA. The steps above 1 nA are half decades,
* because decade steps of the row on calline fell back in the 1 nA block of an ss_cold mismatch
* sample.
* Every photocurrent is a table of the point: pwl() finds a point's level in a few comparisons.
* The same walk written as a sum of comparisons, one for each level, spent about 45 % of a run's
* CPU in the expressions. Each level holds flat from a quarter point before its point to a
* quarter point after it, so that the drive is constant around every point, and both ends of a
* table are flat at zero, since pwl() extends its end segments. A factor goes after the table:
* this ngspice refuses the table's points as not literal when a factor comes before pwl().
* A handover that a row does not take has on = 0.
.subckt handover point pd start=0 on=1
bhandover pd 0 i = pwl(v(point),
+ {start - 0.25}, 0, {start + 0.25}, 0,
+ {start + 0.75}, 1e-13, {start + 1.25}, 1e-13,
+ {start + 1.75}, 1e-12, {start + 2.25}, 1e-12,
+ {start + 2.75}, 1e-11, {start + 3.25}, 1e-11,
+ {start + 3.75}, 1e-10, {start + 4.25}, 1e-10,
+ {start + 4.75}, 1e-9, {start + 5.25}, 1e-9,
+ {start + 5.75}, 3.16227766e-9, {start + 6.25}, 3.16227766e-9,
+ {start + 6.75}, 1e-8, {start + 7.25}, 1e-8,
+ {start + 7.75}, 3.16227766e-8, {start + 8.25}, 3.16227766e-8,
+ {start + 8.75}, 1e-7, {start + 9.25}, 1e-7,
+ {start + 9.75}, 3.16227766e-7, {start + 10.25}, 3.16227766e-7,
+ {start + 10.75}, 1e-6, {start + 11.25}, 1e-6,
+ {start + 11.75}, 3.16227766e-6, {start + 12.25}, 3.16227766e-6,
+ {start + 12.75}, 1e-5, {start + 13.25}, 1e-5,
+ {start + 13.75}, 3.16227766e-5, {start + 14.25}, 3.16227766e-5,
+ {start + 14.75}, 1e-4, {start + 15.25}, 1e-4,
+ {start + 15.75}, 3.16227766e-4, {start + 16.25}, 3.16227766e-4,
+ {start + 16.75}, 1e-3, {start + 19.25}, 1e-3,
+ {start + 19.75}, 1e-5, {start + 20.25}, 1e-5,
+ {start + 20.75}, 0, {start + 21.25}, 0) * {on}
.ends handover

* handover from the reference rows
* The reference rows are read first, from the walk's own operating point, because park and hi
* fall back to gmin stepping on every return from the calibration points. Row 0 takes the column
* from the 1 nA reference row at 1 nA, and both reference rows are selected together for one
* point, so that col never floats. Handing over at 10 pA instead fell back in some mismatch
* samples.
bfrom_references pd0 0 i = pwl(v(point),
+ -10.25, 0, -9.75, 0,
+ -9.25, 1e-13, -8.75, 1e-13,
+ -8.25, 1e-12, -7.75, 1e-12,
+ -7.25, 1e-11, -6.75, 1e-11,
+ -6.25, 1e-10, -5.75, 1e-10,
+ -5.25, 1e-9, -2.75, 1e-9,
+ -2.25, 1e-10, -1.75, 1e-10,
+ -1.25, 1e-11, -0.75, 1e-11,
+ -0.25, 0, 0.25, 0)

* convergence
* The first calibration point and the change of hi still fall back to gmin stepping, because the
* park load and the generator's 100 nA replica move between no current and the full current, and
* no photocurrent can hold them. Those fallbacks start with no plain iteration and step gmin down
* in larger factors, which takes about 520 iterations instead of 760.
.option noopiter gminfactor=1e5

* KLU, not Sparse: at ss_cold Sparse's pivoting fills the matrix in, and the walk took twice as
* long. The noise analyses that the model bench appends switch back to Sparse, because KLU runs
* no noise analysis in this ngspice.
.option klu

* row drive and photocurrent
* Every drive is constant around each point, so the first Newton iteration of a step holds the
* old values instead of extrapolating them. A photocurrent extrapolated from 1 uA to dark came
* out negative and sent pd above vdd.
* A row is lit in decades from dark before it is selected, because a selected row at dark did not
* converge to 100 fA in one step, nor an unselected one to 10 pA at 0 C. The select moves to the
* next row through a point with both rows selected at the same 10 pA, so that col never floats
* and never jumps. A direct move failed at 70 C.
.subckt sweep_row point pd sel_in sel_inb cal_in cal_inb index=0
.param first = {20 * index}
.param high = {310 + 21 * index}
.param low = {941 - 21 * index}
* handovers with the previous and the next row
.param with_previous = {index > 0}
.param with_next = {index < 15}
.param select_from = {index > 0 ? first - 2 : -4}
bsel sel_drive 0 v = {vddd} * (inside(v(point), {select_from}, {min(first + 18, 309)})
+ || inside(v(point), {max(high - 3, 310)}, {high + 18})
+ || inside(v(point), {low - 3}, {min(low + 18, 941)}))
rsel sel_drive sel_in 2k
bselb selb_drive 0 v = {vddd} - v(sel_drive)
rselb selb_drive sel_inb 2k
bcal cal_drive 0 v = {vddd} * (inside(v(point), {max(high - 3, 310)}, {high + 18})
+ || inside(v(point), {low - 3}, {min(low + 18, 941)}))
rcal cal_drive cal_in 2k
bcalb calb_drive 0 v = {vddd} - v(cal_drive)
rcalb calb_drive cal_inb 2k
* the row's own walk, up to the first calibration point
bphoto pd 0 i = pwl(v(point),
+ {first - 6.25}, 0, {first - 5.75}, 0,
+ {first - 5.25}, 1e-13, {first - 4.75}, 1e-13,
+ {first - 4.25}, 1e-12, {first - 3.75}, 1e-12,
+ {first - 3.25}, 1e-11, {first + 0.25}, 1e-11,
+ {first + 0.75}, 1e-10, {first + 1.25}, 1e-10,
+ {first + 1.75}, 3.16227766e-10, {first + 2.25}, 3.16227766e-10,
+ {first + 2.75}, 1e-9, {first + 3.25}, 1e-9,
+ {first + 3.75}, 3.16227766e-9, {first + 4.25}, 3.16227766e-9,
+ {first + 4.75}, 1e-8, {first + 5.25}, 1e-8,
+ {first + 5.75}, 3.16227766e-8, {first + 6.25}, 3.16227766e-8,
+ {first + 6.75}, 1e-7, {first + 7.25}, 1e-7,
+ {first + 7.75}, 3.16227766e-7, {first + 8.25}, 3.16227766e-7,
+ {first + 8.75}, 1e-6, {first + 9.25}, 1e-6,
+ {first + 9.75}, 1e-7, {first + 10.25}, 1e-7,
+ {first + 10.75}, 1e-8, {first + 11.25}, 1e-8,
+ {first + 11.75}, 1e-9, {first + 12.25}, 1e-9,
+ {first + 12.75}, 1e-10, {first + 13.25}, 1e-10,
+ {first + 13.75}, 1e-11, {first + 19.25}, 1e-11,
+ {first + 19.75}, 0, {first + 20.25}, 0) * (v(point) > -0.5 && v(point) < 309.5)
* the handovers with the previous and the next row, in the 100 nA and the 1 nA block
xprevious_high point pd handover start={high - 21} on={with_previous}
xnext_high point pd handover start={high} on={with_next}
xnext_low point pd handover start={low - 21} on={with_next}
xprevious_low point pd handover start={low} on={with_previous}
.ends sweep_row

xrow0 point pd0 sel_in0 sel_inb0 cal_in0 cal_inb0 sweep_row index=0
xrow1 point pd1 sel_in1 sel_inb1 cal_in1 cal_inb1 sweep_row index=1
xrow2 point pd2 sel_in2 sel_inb2 cal_in2 cal_inb2 sweep_row index=2
xrow3 point pd3 sel_in3 sel_inb3 cal_in3 cal_inb3 sweep_row index=3
xrow4 point pd4 sel_in4 sel_inb4 cal_in4 cal_inb4 sweep_row index=4
xrow5 point pd5 sel_in5 sel_inb5 cal_in5 cal_inb5 sweep_row index=5
xrow6 point pd6 sel_in6 sel_inb6 cal_in6 cal_inb6 sweep_row index=6
xrow7 point pd7 sel_in7 sel_inb7 cal_in7 cal_inb7 sweep_row index=7
xrow8 point pd8 sel_in8 sel_inb8 cal_in8 cal_inb8 sweep_row index=8
xrow9 point pd9 sel_in9 sel_inb9 cal_in9 cal_inb9 sweep_row index=9
xrow10 point pd10 sel_in10 sel_inb10 cal_in10 cal_inb10 sweep_row index=10
xrow11 point pd11 sel_in11 sel_inb11 cal_in11 cal_inb11 sweep_row index=11
xrow12 point pd12 sel_in12 sel_inb12 cal_in12 cal_inb12 sweep_row index=12
xrow13 point pd13 sel_in13 sel_inb13 cal_in13 cal_inb13 sweep_row index=13
xrow14 point pd14 sel_in14 sel_inb14 cal_in14 cal_inb14 sweep_row index=14
xrow15 point pd15 sel_in15 sel_inb15 cal_in15 cal_inb15 sweep_row index=15

* steering, park, reference rows and hold
* Park is on for the reference and photocurrent points and off for the calibration points, hi is
* low from the first 1 nA point to the last, and sh always tracks.
bhi hi_drive 0 v = {vddd} * (v(point) < 625.5)
rhi hi_drive hi_in 2k
bhib hib_drive 0 v = {vddd} - v(hi_drive)
rhib hib_drive hi_inb 2k
bpark park_drive 0 v = {vddd} * (v(point) < 309.5)
rpark park_drive park_in 2k
bparkb parkb_drive 0 v = {vddd} - v(park_drive)
rparkb parkb_drive park_inb 2k
bref_sel0 ref_sel0_drive 0 v = {vddd} * inside(v(point), -12, -11)
rref_sel0 ref_sel0_drive ref_sel_in0 2k
bref_selb0 ref_selb0_drive 0 v = {vddd} - v(ref_sel0_drive)
rref_selb0 ref_selb0_drive ref_sel_inb0 2k
bref_sel1 ref_sel1_drive 0 v = {vddd} * inside(v(point), -11, -4)
rref_sel1 ref_sel1_drive ref_sel_in1 2k
bref_selb1 ref_selb1_drive 0 v = {vddd} - v(ref_sel1_drive)
rref_selb1 ref_selb1_drive ref_sel_inb1 2k
vsh sh_drive 0 {vddd}
rsh sh_drive sh_in 2k
vshb shb_drive 0 0
rshb shb_drive sh_inb 2k

* corner's temperature for the control block
btemperature temperature 0 v = temper
.csparam vdd_corner = {vdd}

.control
shell rm -f sweep.txt sweep_col.txt

* Write ten digits, because the default six round the output to 10 uV, which is more than the
* spread between pixels that the FPN figures measure.
set csnumprec = 10

* walk every point and log the Newton iterations
dc vpoint -12 941 1
rusage time totiter

* check that the sweep reached its last point
let points = length(v(out))
if points < 954
  echo "sweep: stopped after $&points of 954 points"
  quit 1
end

* write each row's points at out and on the column line
* A point's index in the vectors is its number plus 12.
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let high_out = v(out)[322 + 21 * $r]
  let low_out = v(out)[953 - 21 * $r]
  let high_col = v(xcolumn.col)[322 + 21 * $r]
  let low_col = v(xcolumn.col)[953 - 21 * $r]
  echo "$r cal 1e-7 $&high_out" >> sweep.txt
  echo "$r cal 1e-9 $&low_out" >> sweep.txt
  echo "$r cal 1e-7 $&high_col" >> sweep_col.txt
  echo "$r cal 1e-9 $&low_col" >> sweep_col.txt
  let point = 12 + 20 * $r
  foreach light 1e-11 1e-10 3.16227766e-10 1e-9 3.16227766e-9 1e-8 3.16227766e-8 1e-7 3.16227766e-7 1e-6
    let held = v(out)[point]
    let column = v(xcolumn.col)[point]
    echo "$r photo $light $&held" >> sweep.txt
    echo "$r photo $light $&column" >> sweep_col.txt
    let point = point + 1
  end
end

* Move the die 20 K and vdd 100 mV toward the other end of their ranges, for the walk after the
* reference baseline. Variables keep the values, since vectors stay in the plot that made them.
let temperature_base = v(temperature)[0]
if temperature_base < 35
  let temperature_moved = temperature_base + 20
else
  let temperature_moved = temperature_base - 20
end
if vdd_corner < 3.45
  let vdd_moved = vdd_corner + 0.1
else
  let vdd_moved = vdd_corner - 0.1
end
echo "sweep: calibrated at $&temperature_base C and $&vdd_corner V, moved to $&temperature_moved C and $&vdd_moved V"
set temperature_moved = "$&temperature_moved"
set vdd_moved = "$&vdd_moved"

* reference rows at the calibration's temperature and supply
let ref100_out = v(out)[0]
let ref1_out = v(out)[2]
echo "ref100 base 1e-7 $&ref100_out" >> sweep.txt
echo "ref1 base 1e-9 $&ref1_out" >> sweep.txt

* walk the moved die through the photocurrent points and the reference rows, uncalibrated
option temp = $temperature_moved
alter vdd dc = $vdd_moved
dc vpoint -12 309 1
rusage time totiter
if length(v(out)) < 322
  echo "sweep: moved walk stopped early"
  quit 1
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let point = 12 + 20 * $r
  foreach light 1e-11 1e-10 3.16227766e-10 1e-9 3.16227766e-9 1e-8 3.16227766e-8 1e-7 3.16227766e-7 1e-6
    let held = v(out)[point]
    echo "$r moved $light $&held" >> sweep.txt
    let point = point + 1
  end
end

* moved reference rows
let ref100_out = v(out)[0]
let ref1_out = v(out)[2]
echo "ref100 moved 1e-7 $&ref100_out" >> sweep.txt
echo "ref1 moved 1e-9 $&ref1_out" >> sweep.txt
.endc
.end
