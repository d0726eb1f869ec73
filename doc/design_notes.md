# Design notes

Each entry is a failure met while the column was built, with its cause and the fix. The runs
named are `signoff sim signoff/mullion.toml BENCH --corner CORNER` on the schematic.
Revisions 27a24cc, b6a4391, ca0c3fd, 68ad8dd, 015ecf9, 5060b45, 3a19950, 3d86cab and d2710eb,
named below with their runs, are commits that this history does not hold: their layout and
bench changes are those of 895dc14 (the generator's substrate ties) and 26a601a (the benches'
cuts), and the rest changed documents only.

## The 10 pA point read 27 % high

The static sweep read the 10 pA decade 27 % high at tt and 35 % high at 70 C, and 100 pA about
2 % high. The bench photodiode's junction is a SPICE diode, and ngspice puts its gmin of 1 pS
across every diode junction. With pd near 2.6 V that is 2.6 pA of current that no device makes.
The fix was `gmin=1e-15` in the `[spice]` options of the configuration, for every bench. The
10 pA error at tt fell to under 1 %.

## The sweep's operating points did not converge

The first operating point of the sweep, with no row selected, failed dynamic gmin, true gmin
and source stepping and fell back to a transient operating point. col has no DC sink by design,
so with every row deselected the column and the hold node float. The fix was to select the row
before the first operating point and to read the logic level from `.csparam` instead of from an
operating point. Raising `itl1` to 1000 made every hard point spend 1000 iterations before gmin
stepping and doubled the run time, so it was taken out again.

A tighter `reltol` (1e-5 and 1e-6) made the buffer settle on a false operating point with its
output near 0.18 V, where the pMOS input pair has left its range. `reltol` stays at 1e-4, and
each row's decades are walked in one dc sweep so that every point starts from the last.

## The sweep spent its time in fresh operating points

At tt the sweep took about 85 CPU seconds and 48,800 Newton iterations for its 160 points. Each
`dc` started from a fresh operating point, which failed plain Newton and fell back to dynamic
gmin stepping at about 740 iterations. A run made 64 of them: two outer steps of the nested
calibration sweep, the point with both steering inputs low, and the start of each row's decades.
A point reached from the one before took 6 to 10 iterations. The deck now walks every point in
one dc sweep of a point counter that drives all logic inputs and photocurrents, and a run at tt
takes about 20,000 iterations and 40 CPU seconds, against 95 for the old deck in the same
conditions. The failures met on the way are below.

1. The first single-sweep deck drove its photocurrent as a smooth function of the counter. The
   first Newton iteration of a step extrapolates such a source, so the step from 1 uA to dark
   injected a negative current, pd went above vdd, and every fallback failed. Every drive is now
   constant around each point.
2. Turning off a switch that carries the generator's current (the calibration switch, the park
   switch, either steering switch) never converged from the point before, not even with `itl2`
   at 500. The PSP model has no voltage limiting, and a 3.3 V gate step reverses the switch's
   linearized current. Turning a switch on converges. No way round was found, so each of the 32
   calibration points still takes one gmin-stepping fallback. `noopiter` and `gminfactor=1e5`
   in the deck cut a fallback to about 520 iterations.
3. A selected row at dark did not converge to 100 fA in one step, and an unselected row at dark
   did not converge to 10 pA at ss_cold, where its dark current is 5 fA. The next row is now lit
   at 100 fA, 1 pA and 10 pA before it is selected.
4. Moving the select from one row to the next in one step failed at 70 C, because col floats
   while both switches change. The handover now passes through a point with both rows selected
   at the same 10 pA.
5. Row 0's 100 nA point read 242 mV high, because row 15's handover range ran into the first
   calibration point and left two rows selected. The ranges now end at the last photocurrent
   point.
6. The new deck differed from the old one by up to 0.14 mV at tt and 0.2 mV at ff_hot. That is
   Newton error within `reltol` 1e-4, which depends on the path to each point. At about 25 mV
   of output per e-fold of current it is worth 0.5 % of current, so the accuracy figure at
   ff_hot reads 1.11 % in the old deck, 1.15 % in the new one and 0.67 % at `reltol` 1e-6.
   With `reltol` at 1e-6 both decks agree within one step of the sixth digit that `sweep.txt`
   prints (10 uV) at tt, ss_cold, ff_hot, tt at 70 C and mismatch sample 1. The sweep was not
   tightened, because at 1e-6 a decade step of ss_cold mismatch sample 2 failed and its gmin
   and source stepping failed too.

## The sequencer stayed in reset in co-simulation

With the clock started only after reset release, the co-simulated sequencer never left its
reset state. Its flops clear through the asynchronous reset only on an edge, and a reset that
is low from time zero gives none, so the state stayed unknown. The benches now run the clock
from the start, with reset held, as a chip's clock would run.

## The 1 nA calibration point drifted

In `calrow` the 1 nA strobes drifted by 8 to 20 mV at first, against 0.1 mV. Each attempt below
was run with `signoff sim signoff/mullion.toml calrow --corner tt`.

1. The idle generator output was steered into vdd, so its node sat near 2.8 V, and switching it
   onto calline dumped that charge into calline and pd. The idle outputs were steered into
   replicas of the pixel load instead. The drift stayed at 8 mV, because the real cause was the
   next one.
2. The 1 nA mirror had a 10 nA diode with 4000 um2 of gate, so it needed about 1 ms to start
   and had a time constant near 20 us. It was rebuilt to run its diode at 100 nA with ten
   parallel units and to take 1 nA from ten units in series on the same gate. The stack carries
   a tenth of a unit's current in any inversion and averages its units' offsets. The chain from
   the reference still needs about 60 us to start after the supply ramps, so reset is released
   at 100 us. The drift fell to 0.33 mV.
3. The replicas were given a copy of the calibration switch, so that the idle 1 nA output sits
   at calline's level and not at pd's. The drift stayed at 0.33 mV.
4. The ten-unit cascode stack above the output was replaced by one cascode unit. The drift fell
   to 0.15 mV. Two cascode units made it worse.
5. A transient of the generator alone into a pixel load showed its output current dipping to
   0.91 nA after the switch to 1 nA and creeping back with a 20 us time constant, while the
   small-signal pole of pd and calline was at 100 kHz (60 fF on 26 MOhm). The inner nodes of a
   ten-unit stack at 1 nA form a ladder of about 190 fF and 38 nS a node, and any step at the top
   of the stack or on its gate takes tens of microseconds to spread through it. The mirror now
   has twenty parallel units against a stack of five. The generator's current then settles
   within 15 us, and the drift across the 1 nA strobes fell to 3 uV at tt and 5 uV at ff_hot
   (`signoff run`, every corner).

Drain-induced barrier lowering in the top unit of the stack adds 1.3 % to the 1 nA, so the top
unit is drawn longer by 1.3 % of the stack's length, which brings the 1 nA within 0.3 % at every
corner.

## Readout sampled the column while it moved

The first readout sequence moved `sel` to the next row in the same clock in which `sh` fell to
hold the previous row. The level shifters of both lines have about the same delay, so the new
row could start to move the column before the hold switch opened, and a 200 mV step moves
several millivolts in a nanosecond. The sequencer now keeps the previous row selected through
its hold clock and selects the next row one clock later, so the held sample is taken 750 ns
after select.

## The noise analysis did not converge

`.noise` with the selected row's light source as its input failed with too many iterations,
while the same operating point solved in `.ac`. With the bandwidth buffer's own source named as
the input, the analysis runs. Only the output noise is used, so the input named does not matter.

## The drawn devices landed on top of each other

The first layout script drew every device with the kit's generator at its own place, and Magic's
DRC found 168 errors. The generator moves the box to the origin before it draws, so every device
was drawn at 0,0. Each device is now drawn once into a cell of its own and placed as an instance,
which also keeps every pixel's devices identical.

## The kit's vias refused every box

`sg13g2::via1_draw` and the other via procedures reject a box narrower than 0.2 um, and they
read the box in internal units, so every box given in microns failed. The layout script switches
to internal units around each via call.

## The cell was named after its path

`save build/layout/pixel_column` gave the cell a path as its name, which then stood in the GDS.
The script changes into `build/layout` and writes the cell under its own name.

## The select line of the next row coupled into pd

In the first floorplan the select line ran at the top of each row, next to the pd bar of the row
above, where the vss shield over the bar ends. The extraction showed 7.5 aF from that select line
to pd, which a select edge turns into about 0.3 mV on a dim pixel. The select and calibration
lines changed heights, so select now runs over the vdd plate of its own row. The largest select
coupling into any pd fell to 1.8 aF (its own row), and the 7.5 aF moved to the calibration line
of the row below, which does not move during readout.

## The slope bench printed 0 with col undriven

A test with col left open showed the pixel slope bench printing a slope of 0, because ngspice
fell back to a transient operating point when the first point failed and the deck read the
result. The deck now turns that fallback off (`optran 1 1 1 0 1u 0`) and prints no figure when
any row fails, so the run fails.

## The FPN figures measured the sweep's rounding

`sweep.txt` held six significant digits, so each output was rounded to 10 uV, while the
noiseless spread between pixels on the schematic is a few microvolts. The FPN figures of the
nominal runs, which have no mismatch and should read near zero, read up to 0.08 %. The deck now
sets `csnumprec` to ten digits before it writes its records, and the nominal FPN reads below
0.001 %.

## The old sweep hung at a crossing on the extracted core

With the extracted core, the old sweep deck failed to converge at slow and cold with the high
supply (ss_cold_high): a fresh operating point failed gmin and source stepping, and the
transient operating point that ngspice falls back to ran past the 30 minutes that a run may
take. The single-sweep deck above, which reaches every point from the one before, ran the same
crossing in under five minutes.

## The calibration points still fall back to gmin stepping

On the extracted core a sweep run takes 150 to 220 CPU seconds, and its 32 calibration points
are still most of that, each a gmin-stepping fallback. A padded walk was tried: the row that
leaves calibration was lit to the calibration current, the next row was lit in decades and its
switch closed first, and the old switch was opened by ramping its level shifter's input in
25 mV steps. That showed the fallback comes from the level shifter's latch flipping through its
weak pull-up, not from the current in the switch, and the ramp opened the calibration and park
switches without a fallback. The steering did not follow the same ramp even in 6 mV steps, and
at 70 C and at ss_cold and ff_hot closing a switch on a row at 1 nA still fell back. The walk
halved the run at tt but made ff_hot half again slower, so it was not kept.

## The settle bench passed a dead column

Tests of the settle bench on behavioural stand-ins for the column showed two ways in which it
printed a passing figure for a broken circuit. With out stuck at one level, every row read the
same as its own reference, so the error read 0 mV. When the long transient stopped early, the
reads after the stop failed, a failed `meas` kept no value, and the worst was taken over the
steps that had been read, which left out the dark-to-dim steps, the slowest. Each read now
starts at -1, and the bench stops with an error when any reference or read is missing or when
the 1 uA and 100 pA references are less than 10 mV apart, four decades of light that a working
column turns into at least 160 mV.

## CI ran past its 30 minutes on the extracted core

Magic extracts every finger of a pixel load as a device of its own, so the extracted core holds
about 600 transistors where the schematic had 92, and each Newton iteration of a column bench
costs about three times as much. The first CI run on the extracted core took 2632 s on 8 cores.
The sweep's 36 runs took 150 to 220 CPU seconds each and ran before the calibration, whole-column
and scan transients (11 to 18 minutes each), which then set the end. The faults took 224 s more,
because the generator's ratio slip reran the accuracy row, a whole sweep, at every corner.

The following cuts were made, none of which changes a figure's conditions:

1. The sweep walks every point in one dc sweep (above), 2.4 times faster than the deck with one
   `dc` a row.
2. The co-simulated clock pauses from eight periods after the start until eight periods before
   reset release, because its idle edges reached no analog node but cost a third of the time
   points in `calrow` and `column`. Each run now has 19 % fewer points (45,350 against 55,901 in
   `calrow` at tt) with the same figures to within 0.02 uV of drift.
3. The generator's ratio slip is caught by the generator's own 1 nA row, in seconds, instead of
   rerunning the sweep at every corner.

The padded calibration walk above was not kept. With these cuts CI took 2285 s on a machine
that ran a `make typical` beside it for ten minutes, and 1752 s on its own, within the
30 minutes.

## The sequencer's power script found no technology

The first typical-corner power run read the flow's final Verilog netlist into OpenROAD and
stopped with ORD-2010 (no technology has been read), because OpenROAD links a Verilog netlist
only against LEF. The power script now reads the final database, which holds the technology
and the placed cells, with the typical Liberty and the flow's extracted SPEF.

## The clock root drove 16 buffers

The first flow with `CTS_BUF_DISTANCE = 100` met its rows, but the final report listed the
clock root buffer at a fanout of 16 against the Liberty limit of 8. On this 170 um die every
branch of the H-tree is shorter than 100 um, so the tree builder put no buffer between its four
levels and hung all 16 leaf buffers on the root. At 50 um the tree has one buffer at each level,
a depth of 3, and no net over the limit. The typical power rose from 28.9 to 33.3 uW with the
four added buffers and their wires.

## The flow's reports gave no slack per corner

With `CORNERS = slow fast`, the flow's final report and its metrics give one worst setup and
one worst hold slack over both corners, and this OpenROAD's `report_worst_slack` takes no
corner. A short hook (`POST_FINAL_REPORT_TCL`) now writes `report_checks -format end` for each
corner, with the flow's own parasitics, to `6_corner_slack.rpt`, and the flow script takes the
worst of the two from it.

## A clean route left empty violation reports

On a clean route the detailed router's violation report and the antenna report are empty
files, which cannot be told from a report that was never written. The flow script takes both
counts from the route step's metrics (`detailedroute__route__drc_errors` and
`detailedroute__antenna__violating__nets`, after the flow's antenna repair) and fails when
either is missing.

## KLU did not hold the sweep at ss_cold

KLU walked the sixteen-row sweep on the extracted core in 111 s against 168 s for Sparse at tt,
with every figure within a few parts per million of Sparse's. At ss_cold the same deck stopped at
a 1 nA calibration point (timestep too small in a photodiode junction during the gmin fallback),
where Sparse converges, so the sweep keeps Sparse. KLU also runs no noise analysis at all in this
ngspice, and a `calrow` transient with KLU took 11.8 minutes at tt, no faster than with Sparse.

## The model's noise has a slow part that no single pole fits

The first noise fit was one pole for the pixel and a white floor, as the plan had it. The
spectrum at 100 nA is dominated below about 30 kHz by flicker noise, which a 32-strobe mean does
not average away, and a Lorentzian fitted to it puts a plateau below 1 kHz that the band of the
estimate leaves out. The model's noise is now fitted to the covariance of the output at whole
clock lags from 250 ns to 32 us, computed from the `.noise` spectrum between 1 kHz and 1 GHz:
an offset held through each point's strobes, one first-order part and a white part. The fit is
within 1.6 % of the covariance at every lag, and the variance of a 32-strobe mean on the model
agrees with the one computed from the spectrum within 4 % at both points.

## Noise runs at every row cost as much as the sweep

A noise analysis at a calibration point starts from a fresh operating point, which falls back to
gmin stepping each time and takes about 4 s on the extracted core. Thirty-two of them would have
doubled the model bench. The spectra at rows 0 and 7 agreed to three digits at both currents, so
the bench takes them at rows 0, 8 and 15 (the ends and the middle of calline), averages their
power, and gives each pixel its own time constant by scaling the fitted 1 nA pole with the
pixel's own slope.

The deck's noise loop still walked all sixteen rows, of which the bench read three, so each run
spent about 100 s on 26 spectra that nothing used. The loop now runs rows 0, 8 and 15 only. A
model run at tt on three samples gave the same figures as before to the printed digits (FPN
0.76647 to 0.76904 %, noise gap 3.678 to 3.691 %).

## The model bench's first run found no bench files

The composed model deck includes the column fixture through `$ROOT`, which ngspice reads from
its environment. The first run of the command bench started ngspice without it, and every
`.include` failed. The bench now passes the project's root to ngspice as `ROOT`.

## Planted faults that the model's rows did not see

The model's FPN with noise is set by the pixel's own noise at 1 nA, whose 32-strobe mean
cannot grow past the node's kT/C once the pixel's time constant passes the 32 us of strobes.
A generator slip that gave 12 nA and 0.12 nA for 100 nA and 1 nA (the reference diode drawn
4 um long for 40 um) moved the 1 nA time constant from 3 to 21 us and the model's worst FPN only
from 0.77 % to 1.05 % at tt, so it was not kept as the model's fault. The pixel load drawn with
fewer fingers cannot go below four of the 28 without the pd stubs landing on drain columns (two
fingers shorted vdd to pd), and at four fingers it stays in weak inversion at 1 uA. The planted
fault is now a layout slip that leaves both dummies' calibration switches on, so every
calibration point shares the generator's current with the dummies' loads. At tt the rows then
got 22 to 40 % of the current, and the model's worst FPN was 28 to 47 % on three samples.

## The scan ran both scenes in one run

The scan bench held all 32 rows statically and then scanned both scenes in one ngspice run, 674 s
at tt and 917 s at ss_cold in the clean-clone CI, which made it the last bench to finish. The
slope that turns the scan's volts into current came from the odd rows, which the two scenes light
at 100 pA and 1 uA, so neither scene could run alone. Each run now takes one scene (the row's
`at = {scene = [0, 1]}`), holds its sixteen rows, and holds each odd row once more at the other
scene's photocurrent for the slope. The two scenes run side by side, each with eight more static
runs of 1 us than before.

The datasheet's table first gave the split row a Min of 0.18 %, the uniform scene alone at one
corner, which the row never judges by itself; it now takes the worst scene at each corner, and
shows 0.2462 to 0.2646 % as before. Starting the scan's operating points with `noopiter` and
`gminfactor=1e5`, as the sweep does, was also tried: its 32 static runs at tt took 340 s beside
other simulations, against 207 s in CI without the option. The run was stopped there, the load
was not the same, and the option was not kept.

## The calibration points' fallbacks, tried again

Three more ways to keep the sweep's 32 calibration points from falling back to gmin stepping
were tried on the extracted core at tt, each counting the fallbacks of the whole sweep or of a
short walk through the points in question:

1. Options alone. `gminfactor` from 1e3 to 1e9 changed the run by no more than the spread of
   repeated runs (182 to 219 s under the same load). `itl2` at 100 left 31 fallbacks and at 300
   left 24; at 400 a failing step spent its 400 iterations and then fell back anyway, so those
   steps do not converge at all from the point before.
2. Spice3 gmin stepping in 3 to 8 steps (`gminsteps`) failed at the first point and went on to
   source stepping, which failed too.
3. Other walks. Lighting the next row in decades before its switch closes, closing the new
   switch before the old one opens, and handing the select over through both rows each
   converged on their own, but every point where a calibration switch changed with park off
   still fell back, as did every change of `hi` and every return of park. Entering a
   calibration point from the same row lit at the calibration current, with the switch closing
   as park opens, was the one change that converged.

None of these removes the fallbacks, so the sweep keeps its walk.

## CI past 30 minutes with the model

The clean-clone run of revision b81ae6e needed 2180 s for the specification check of
`signoff/mullion.toml` alone, against 1752 s for the whole of CI before the model, and 3807 s in
all. The model bench added nine runs of about four minutes, and its planted fault reran them on
two cores, because the faults share the machine's cores between them (1561 s).

Two cuts followed, neither of which changes a figure: the calibration-point noise runs only at the
three rows that the model reads (above), and the scan runs one scene a run (above). The
clean-clone run of revision 5aa63df took 2988 s: 2155 s for the specification check and 754 s for
the faults. Every figure in its table equals the one before, the scan's included. Its sweeps ran
30 to 50 % slower than in the run before on the same decks, so the two runs' totals are not a
clean measure of the cuts. The specification check now keeps all 8 cores busy (16,077 s of
single-threaded runs in 2155 s), so reordering the benches would not shorten it; only less work
would. The sweep is about half of that work (36 runs, and one inside each model run), and the
attempts above to remove its calibration fallbacks, the padded walk, KLU, options and other walks,
did not remove them at every corner. A second clean-clone run, of revision 549a1e7 with the same
decks, took 3545 s with every figure equal to the last digit: its planted faults took 1235 s,
because the same model runs took up to twice as long as in the run before. The CI time stays on
the pending list with these figures and a third: 3984 s for revision 3a15156 (2696 s and
1185 s), whose decks differ from 5aa63df's by a comment and whose figures were again equal.

## Magic listed every load finger as a device

Magic's extraction of the core held 623 transistors where the schematic has 92, because it lists
each of the 28 fingers of the nineteen loads as a device of its own (532 of the 623). Every
Newton iteration of a column bench paid for them, and the sweep at tt took 125 s of analysis
time. `make layout` now extracts the GDS with Magic itself, with the settings that `signoff`
uses (flat, capacitance only, `cthresh 0`), and `mullion_bench/extraction.py` merges every set of
parallel fingers (same model, length, gate, bulk and channel nets) into one device with their
summed width, finger count, junction areas and perimeters, turning each finger to the first
one's orientation. Capacitors between the same two nets are added up and those of zero value
dropped, as in `signoff`'s own netlist. The configurations take the result as the core's
`extracted` netlist, which `signoff` matches against the schematic in LVS (92 devices, 54 ports).

The inner nets of the core (each pixel's follower source, the dummies' pd nodes and the park
load's source) are labelled in the layout with the schematic's flattened names, so both
extractions name every net alike. `tests/test_extraction.py` runs `signoff extract` on the same
GDS and checks that every net's total capacitance, every coupling onto a pd node, and the width,
fingers and junctions on every net of every device kind equal those of Magic's own netlist.

The merged sweep at tt took the same 20,182 Newton iterations in 35 s of analysis time against
125 s, and `calrow` at tt 290 s against about 970 s. The outputs moved by 3.4 uV on average and
by at most 36 uV, at the 10 pA points, where a pixel carries so little current that Newton's
current tolerance (1 pA) leaves its node loose; every other point moved by under 3 uV. The kit draws
mismatch for each instance, so the merged loads have the spread of their fingers averaged in
threshold and mobility and the schematic's spread in length, and every fixed-seed sample is a
new draw.

## The calibration points reached without gmin stepping

Every calibration point of the sweep fell back to gmin stepping (above), about 16,600 of the
20,182 Newton iterations of a run at tt. The walk now hands calibration from one row to the next
through twenty points that are not read. The row under calibration and the next row are lit
together from 100 fA up to 1 mA, in decades up to 1 nA and half decades above. At 1 mA the next
row's switch closes with both rows selected, and the old switch opens as the old row is
deselected. Both rows then go to 10 uA and to dark, where the next calibration point is read. At
1 mA both pixel nodes sit within a few millivolts of calline and each switch can pass about ten
times the generator's current, so the old switch opens carrying almost none of it, and a
difference of -10 to +35 mV between the two rows' nodes (pixel mismatch is about 1 mV) still
converged at tt. The 1 nA points now run from row 15 down to row 0, so that `hi` changes on
row 15 alone. Row r's 100 nA and 1 nA points are points 310+21r and 941-21r of 942.

Two fallbacks remain in each run: the first calibration point, where the park load's node goes
from the full current to none, and the change of `hi`, where the generator's 100 nA replica
does the same. No photocurrent can hold either node. Mismatch sample 1 at ss_cold has three more,
because in that draw row 12's select level shifter falls back every time it turns on, even at
10 pA in the photocurrent walk (the old deck showed it too). The fallbacks, iterations and
analysis time of nominal runs, old walk against new, run side by side:

| Corner | Fallbacks | Newton iterations | Analysis time |
|---|---|---|---|
| tt | 32 to 2 | 20,182 to 10,897 | 41.3 to 28.5 s |
| ss_cold | 32 to 2 | 27,194 to 10,829 | 84.4 to 43.7 s |
| ff_hot | 32 to 2 | 23,941 to 9,456 | 51.6 to 27.4 s |

Every read point of `sweep.txt` and `sweep_col.txt` equals the old walk's to one step of the
tenth digit (1 nV) at tt, ss_cold, ff_hot and at 70 C, and in three mismatch samples at ss_cold
and at ff_hot. The spectra of the calibration-point noise runs agree to a relative 3e-9. The
ways that did not work:

1. Swapping at the calibration current. The next row was lit to 100 nA with its switch open, and
   on one point its switch closed and the old one opened with the photocurrents exchanged, so no
   pixel node moved. Closing converged in 32 iterations, but every opening still fell back,
   because the opening switch still carries current and its gate step drives calline, a
   high-impedance node, far off.
2. Opening against a dark row with no current. The old row was lit until its node sat at
   calline's level (about 30 to 40 uA at tt). The opening converged, but only within about -2 to
   +9 mV of offset between the rows, because calline hangs on the other row's switch in
   subthreshold saturation. That is too narrow for the switches' mismatch.
3. Both rows lit to 1 mA in whole decades. This converged at the three nominal corners but left
   18 fallbacks in ss_cold mismatch sample 1, where decade steps of the row on calline failed
   between 100 nA and 10 uA in the 1 nA block. Half decades mended it. Going from 10 uA to 1 mA
   in one step failed, and so did skipping the 10 nA decade on the way up.
4. Opening park with or without row 0 lit first, and changing `hi` with the calibrating row at
   99 nA or at 1 mA, always fell back. Closing the next row's switch just above 100 nA failed in
   mismatch sample 1.

## CI past the CPU of two cores

CI may run on a machine with two cores and has two hours, so `.ci/run` must stay within 7,200 s
of CPU (user plus system). The clean-clone run of the signed-off column took 17,350 s. Three cuts
were kept, none of which changes a row, corner, sample, point or solver tolerance:

1. The core's own extraction with merged fingers (above), which makes every bench on the core
   about three times faster (sweep at tt 125 to 35 s of analysis, `calrow` at tt about 970 to
   290 s, the model bench about 205 to 60 s a run).
2. The calibration handover of the sweep (above), which halves the sweep's Newton iterations in
   the sweep bench and in every model run.
3. A step limit of 25 ns instead of 10 ns in `calrow`, `column` and the scan's three frames. At
   tt `calrow` went from 290 to 205 s and `column` from 475 to 321 s, and no held sample of
   either, nor of the scan, moved by more than 0.3 uV (0.26 uV in `calrow` and `column`). The
   figures moved as little: calrow slope 51.10864 to 51.10856 mV/decade, drift 3.2475 to
   3.275 uV, column error 0.56592 to 0.56577 %, scan error 0.0590 to 0.0592 mV. A limit of 50 ns
   ran no faster than 25 ns, because the clock's edges then set the step.

Tried and not kept: `noopiter` and `gminfactor=1e5` for the scan's 24 static operating points,
which took the static part at tt from about 74 to 59 s beside other runs, too little to be told
from the load.

The first clean-clone run with these cuts failed its planted model fault. The fault drew the
dummies' calibration tie on vdd in the layout alone, and `signoff` refuses a project's own
extraction that does not match the schematic, so every faulty run gave no figure. The fault now
ties the dummies' calibration lines to vdd in the schematic and the layout alike, a slip in the
design that LVS cannot see and the model must. The faulty column's sweep falls back to gmin
stepping about 45 times a model run, and its nine model runs at every corner took about
1,200 s of CPU, which left the whole run at 6,964 s, within 236 s of the budget. The fault is
now judged by the project row `fpn_model_tt`, the typical corner's share of `fpn_model`, on
three runs. The clean-clone run of revision fac082d then took 4,758 s of CPU and 871 s of wall time on
8 cores, with SIGNOFF PASS on both configurations. Its specification check ran in 608 s of wall
time against 776 s for the same runs in the run before, so the machine's speed alone moves the
total by several hundred seconds. A last clean-clone run, of revision 3a047cc (documents only changed), took
4,421 s of CPU and 892 s of wall time, with every figure equal.

Figures of the nominal runs against the run before the cuts, where they moved: the 10 pA points
of the sweep by 30 to 36 uV at out (law_10pA 7.495 to 7.632 % at tt and 70 C, 7.961 to 8.092 %
at ff_hot), the worst settling error from 0.206 to 0.199 mV (7 uV), and column_function from
0.551 to 0.566 % (about 3 uV). Every other nominal figure moved by less than 10 uV at out. The
mismatch samples are redrawn, and each holds its limit. Worst figures, before and after:

| Row | Limit | Before | After |
|---|---|---|---|
| fpn | <= 1.5 % | 0.009773 | 0.009529 |
| fpn_uncalibrated | printed only | 19.87 % | 21.88 % |
| accuracy_mismatch | <= 10 % | 2.402 | 2.751 |
| fpn_model | <= 2 % | 0.7756 | 0.7772 |
| model_agreement | <= 2 mV | 0.05721 | 0.05454 |
| model_noise | +-10 % | 3.796 | 3.785 |
| model_reproduces_sweep | <= 0.01 % | 6.549e-06 | 8.586e-06 |

## The 1 nA reference row read 3 mV high in a frame

The first drawing of the reference rows ran the 1 nA row's own line (`ref_line`) up the left edge
of its row like calline, so it crossed the row's select line. In `calrow` at tt every read of the
1 nA reference row in a readout frame sat 3.09 mV above its baseline, in both frames. A bench with
the row selected after the 100 nA reference row showed why: the 0.12 fF crossing from
`ref_sel1` lifted `ref_line` by 47 mV at select, the generator's 1 nA output then sank less until
its cascode had taken that charge back, and the row's node rose by 3.7 mV, which was still there
750 ns later at the hold. The line now stops 2 um above the foot, below the row lines, and the
coupling is 1.8 aF. The same bench then read the row 0.17 mV above its settled value, and the
line moved by 0.8 mV.

The 0.17 mV that remained is the select kick itself. Selecting the row drags its follower's source
to the column, the gate-source capacitance pulls the node down, and the node, which has no
photodiode on it, recovers with a time constant of about 3 us at 1 nA. A pixel has about twice
the node capacitance and sees much less. A baseline taken with the row selected for the whole
point, as in the first sequencer (100 nA row strobed every 2 clocks, then the 1 nA row every 4
clocks), would carry 0.17 mV against every frame's read, about 0.8 % of current at 1 nA. The
reference phase now reads the two rows in 32 pairs of readout slots after its wait, so each
baseline strobe is taken 750 ns after select and after the same preceding row as in a frame. The
phase grew from 368 to 417 clocks, and sixteen rows calibrate in 7,204 clocks (1.80 ms).

## One bridge for every sequencer output

With the two reference selects and the five row bits added, the single `dac_bridge` instance
that carried all 81 sequencer outputs stopped ngspice at parse with `realloc: can't allocate
-2147483648 bytes`. The reference selects and the row bits now have a bridge of their own.

## The column bench's stepped supply

`let` on a `.csparam` vector before the first analysis ends ngspice with a segmentation fault.
The stepped supply is now a `.csparam` of its own.

## Drift tracking in the CI budget

The reference phase and the frames more than doubled the co-simulated transients. At tt `calrow`
went from about 205 s to 625 s of analysis (row 0, the phase, the first frame at cal_done, 62 us
of idle with the clock stopped and the second frame), and the `column` bench's ten frames with the
supply step took 882 s. The cost is in the switching, not the clock: the readout slots take about
380 time points a microsecond, row 0's strobes about 550, a running clock with nothing switching
about 150, and a stopped clock 10 to 40.

Kept:

1. A step limit of 100 ns instead of 25 ns in `calrow` and `column`. On the first 140 us of
   `calrow` at tt it took 87 s against 117 s, and row 0's 32 strobes at 100 nA moved by 1.2 uV at
   most. The gain is in the quiet stretches (the supply ramp, the idle wait between the frames),
   where the step grows to the limit.
2. Eight frames in `column` instead of ten. The supply step comes before frame 4, and at four
   frames averaged the column is back to its error before the step at frame 7.
3. The model bench leaves out the sweep's walk of the moved die, which its model does not use.

Tried and not kept: clock edges of 5 ns instead of 0.2 ns (8 % fewer time points, no faster),
level shifter inputs driven with 1 ns edges instead of 150 ps (slower), and a clock made by an
XSPICE digital oscillator gated by the run's enable, which has no analog edges at all. That run
stopped at the first row select with the time step too small in a level shifter, and the cause
was not looked into further.

The clean-clone run of revision c8e0fe2 passed every check, with SIGNOFF PASS on both
configurations, but took 9,010 s of CPU in 1,915 s of wall time on 8 cores, past the 7,200 s
budget. Each run's time, read from its log files, came to:

| Bench | Runs | CPU at eight jobs (s) | At two jobs (s) |
|---|---|---|---|
| sweep | 36 | 2,762 | 2,150 |
| calrow | 3 | 2,418 | 2,378 |
| scan | 6 | 1,177 | not read |
| column | 1 | 940 | 939 |
| model | 9 | 640 | 617 |

The sweep cost less with fewer runs beside it (81 s a run at tt with eight jobs, 65 s with four,
about 47 s with two), while `calrow` and `column` did not change. `make test` now runs signoff
with two jobs, as on the two cores that CI gets. The run of revision 8e4df60 then took 8,607 s of
CPU and 4,498 s of wall time, with the same figures and SIGNOFF PASS on both configurations, and
still failed the budget. Against the 4,421 s of revision 3a047cc, drift tracking costs about
1,250 s in `calrow` (the reference phase and the two frames at every corner), 600 to 900 s in
the sweep (the walk of the moved die and two reference operating points in every run) and 610 s
in `column` (eight frames after the reference phase). A last run, of revision abf5a4c with eight
jobs (only the reading of the strobe records was shared between `calrow` and `column`), gave the
same figures in 10,488 s of CPU, so the same decks take 8,600 to 10,500 s on this machine.
`ci_time` stayed on the pending list until the run fitted again (next note).

## CI back inside two cores' CPU

With drift tracking `.ci/run` took 8,600 to 10,500 s of CPU against a budget of 7,200 s. Profiles
of `calrow`'s first 140 us at tt (`rusage all`) showed where the co-simulated transients spend
it: 80 % in device loads, so the count of time points sets the cost, and about 25 points a
clock period even where no output moved. Kept, none of which changes a row, corner, sample or
point:

1. `set xtrtol = 7` in `calrow` and `column`. ngspice lowers trtol from 7 to 1 in any deck with
   XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"), so `.option trtol` had no
   effect there and the co-simulated benches alone ran at a seventh of the default truncation
   tolerance. At 7, as every other bench runs, the first 140 us took 30 % fewer time points and
   row 0's 32 strobes at 100 nA moved by 1.4 uV at most.
2. Clock edges of 2 ns instead of 0.2 ns. Each corner of a pulse edge is a breakpoint after
   which the step starts again at a tenth of the edge, so a 0.2 ns edge restarts at 20 ps. With
   both changes `calrow` at tt took 48,636 time points instead of 73,937, and the whole run's
   held samples moved by 17 uV at most (the 1 nA reference row's baseline, 13 uV on average),
   inside the solver's tolerance of about 0.14 mV at out. Figures at tt: `reference_settled`
   0.0143 to 0.0115 mV, `calrow_slope` 51.1071 to 51.1097 mV/decade, `column_function` 0.5525
   to 0.5474 %, `supply_step` 7.361 to 7.328 %.
3. KLU instead of Sparse in `calrow`, `column`, `scan` and `settle`. At ss_cold Sparse's
   pivoting filled the matrix in: over `calrow`'s first 140 us factoring took 82 s against 9 s
   at tt, and the run 742 s against 304 s. KLU took the same 9,390 time points and 31,369 Newton
   iterations in 57 s, and the ss_cold figures repeat to the last printed digit or within 0.1 uV
   (`calrow_slope` 46.119807 to 46.11981 mV/decade). KLU breaks `.noise`, so the sweep (with the
   model's `.noise` behind it) and the noise bench keep Sparse; it also stopped an earlier sweep
   deck at ss_cold (above).
4. In `scan`, `noopiter gminfactor=1e5` for the 24 static holds' fresh operating points, which
   all fall back to gmin stepping, and the scan's 25 ns step limit in those holds too: 10 % off
   a run, with the scan figure moved by 0.00003 points of %.
5. The drivers bench at a 100 ps step limit instead of the default of one print step (10 ps):
   1,697 time points instead of 16,020, every delay within 1.4 ps.

Tried and not kept:

- A clock made inside the co-simulation (a Verilog wrapper with delays), a clock from XSPICE's
  `d_source`, and a 4 MHz `d_osc` behind an AND gate with the run's enable. Each has no analog
  breakpoints and took 45 % fewer time points than the pulse, but d_cosim runs the logic on a
  step that the solver may still reject, and the Icarus shim cannot go back: the `d_osc` clock
  printed "time reversal in Icarus Shim VPI" twice at the ends of the frames in `calrow` at tt
  (none at ss_cold and ff_hot), and an ngspice error voids a run. A d_cosim output delay of
  50 ns stopped the reversals but is an ideal delay between the sequencer and the drivers, and
  a `dac_bridge` on the clock that guards each edge with a 0.5 ns ramp took 60,099 points, more
  than the pulse. The pulse's small first steps after each edge are what keep the logic's steps
  from being rejected.
- `.option trtol` (ignored, as above) and `bypass=1` (no gain with OSDI models).
- In the sweep, a uniform scene (all rows lit alike, the select walking the rows at each level):
  each select move flips two level shifters and took 32 Newton iterations, so the photocurrent
  walk took 10,169 iterations against 3,462. Larger `gminfactor` (1e7, 1e10) took more
  iterations, and running the reference rows at the end of the first walk cost the same as their
  own operating point (the move from the last 1 nA point falls back to gmin stepping).
- The settle bench at 25 ns: 15 % faster, but its figure moved by 3 uV.

The clean-clone run of revision 867a072 (the first two cuts and the scan's) took 6,884 s of CPU
and 3,603 s of wall time with signoff on two jobs, and that of revision 9248c3e (all five)
6,195 s and 3,330 s, with SIGNOFF PASS on both configurations. Each run's time, read from its
log files:

| Bench | Runs | 8e4df60 (s) | 867a072 (s) | 9248c3e (s) |
|---|---|---|---|---|
| sweep | 36 | 2,150 | 2,174 | 2,049 |
| calrow | 3 | 2,378 | 1,395 | 992 |
| scan | 6 | 1,177 (eight jobs) | 948 | 872 |
| model | 9 | 617 | 647 | 649 |
| column | 1 | 939 | 613 | 558 |
| drivers | 3 | 114 | 129 | 15 |

`calrow` at ss_cold took 743 s in the run of 867a072 and 322 s in that of 9248c3e, against
304 s at tt. The sweep and the model bench are now most of the run; their cost is the Newton
iterations of the calibration handovers and the fresh operating points, which the notes above
cover.

## The hold pedestal passed 1 mV at ff_hot

Drawn, the sample-and-hold held 1.11 mV below the tracked level at ff_hot with in at 1.3 V (1.32 mV
on the schematic), against a limit of 1 mV. A half-size dummy takes back exactly half of the
switch's channel charge, but with a selected follower's 10 kOhm on in and the 1 pF on out, more
than half of the charge goes to the capacitor at a 2 ns edge. At reltol 1e-6 or a tenth of the
step the figure stayed at 1.09 mV, so it was not the solver. The dummy is now 0.6 um wide (0.6 of
the switch) in both the schematic and the layout, and the pedestal is -0.63 to +0.30 mV over
the three corners and levels. The fit absorbs any pedestal, since calibration and readout use the
same switch, so no column row moved by more than its solver tolerance.

## MIM capacitors larger than the generator allows

The kit's cap_cmim generator stops at 30 um a side, and the schematics had 40 um and 50 um
squares. Each is now four repeated unit instances of the same total area in both schematic and
layout. The extra perimeter adds 1.0 % to the Miller and filter capacitors (3.788 to 3.826 pF)
and 1.25 % to the column load's two capacitors by the generator's figures (0.27 % in the kit's
simulation model). The phase margin moved from 84.39 to 84.11 degrees at tt on the schematic.

## The kit's guard rings failed DRC in thick oxide

In the generator, the kit's guard-ring procedure drew a thick-oxide band 0.84 um wide, under the
0.86 um of TGO.f, and the N-well reached only 0.55 um past the ring's ties where NW.e1 asks for
0.62 um. Each ring is now four tie strips 0.3 um wide, with the N-well 0.9 um past them. The
40 um pMOS units were also more than 20 um from a well tie (LU.a), so a tie strip runs across the
middle of the turnaround, in a gap between rows 4 and 5 that keeps the ABBA centroid.

## Generator units more than 20 um from a substrate tie

The kit's deck flags an nMOS active area under LU.b only when no part of it lies within 20 um of a
substrate tie, and the rule asks it of each part. Two arrays of the generator passed the deck
with part of their gates too far out. The 40 um gates of the 10:1 mirror's two output rows
were 20.2 um from the ring below and 20.3 um from the ring above, and the sides of the 1 nA
array's ring were 40.6 um apart, so a 0.56 um strip of each 28 um gate, halfway between the
sides, was 20.3 um from both.

A substrate tie strip now runs between the two output rows, in a 2 um gap that keeps the common
centroid, and the right side of the 1 nA ring sits 0.36 um from the cascodes' drains, 39.4 um
from the left side. The 1 nA output node gained 0.1 fF to vss from the moved ring (2.03 fF in
all). `make latchup` (`mullion_bench/latchup.py`) now measures the distance from every part of
each block's N+Activ in the p-well to the nearest substrate tie and fails the build above 20 um.
It gives 19.68 um for the generator, at the 1 nA gates halfway between the ring's sides, and
22.29 um with 23 portions beyond 20 um for the generator as drawn before the ties, which its
test draws again from a planted patch (`tests/faults/calgen_no_substrate_tie.patch`).

## A dark pixel's operating point lost in the cross calibration

Magic lists the generator's devices in an order set by the drawing, and the simulator hands the
devices their mismatch draws in the order of the netlist. Moving the generator's rows and ring
for LU.b changed that order, so every sample that reaches the extracted generator drew new
mismatch for it. With two of the thirty new draws of `xcal` (tt sample 7, ss_cold sample 1), no
gmin, source or transient stepping found row 0's pd at dark, which carries only femtoamperes,
from the default start, and the runs gave no value. The deck now starts each operating point
with the four slices' pd half a volt under vdd, where the pixel's load holds them at dark. Run
on tt sample 7 with the earlier extraction, the start moved no reading or current of the bench
by more than one part in 10^9. With the new extraction, all ten samples at tt and ss_cold
sample 1 give values.

The new draws moved the rows with mismatch. In the clean-clone run of ca0c3fd against that of
3bac72b, accuracy_mismatch went from 4.396 to 3.768 %, drift_accuracy from 4.506 to 3.757 %,
generator_mismatch from -2.787 to -2.595 %, and cross_error from 0.006402 to 0.006585 %. The
worst cross_spread went from 3.185 to 2.456 %. The nominal rows moved by under 0.2 %, except
pass_spread, which went from 0.00111 to 0.001096 %. On the ten tt samples of the sweep, run
side by side on this machine, the new extraction took 583 s of CPU against 561 s for the old.

## Small DRC faults in the amplifier

- An N-well that reached too little past the pair's HV n-tap (NW.e1, 0.62 um) was grown.
- A via1 stacked under a via2 left too little Metal2 (M2.d); each stack now has a 0.5 um Metal2 pad.
- Tying the mirror's drains to the gate bar left a thin Metal1 piece (M1.a); the bar was widened
  over the ties.

## Magic left EXTBlock off the nulling resistor

The amplifier's rppd came out of Magic without the EXTBlock layer (111/0), and the kit's own
output rule writes nothing for it. The resistor's cell now carries a MASKHINTS_EXTBLOCK
property over the poly plus the 0.18 um enclosure of Rppd.d. Magic reads the hint in the current
units, so the script sets microns first. The GDS then holds one 111/0 shape over the resistor.

## Opens that only LVS or the extraction saw

- The trimmed top unit of the 1 nA stack is 1.9 um longer, and its source link landed 0.95 um
  short. The link now follows the unit's source stripe, 1.9 um further left.
- The four pMOS output rows of the turnaround each had their own inner node, so LVS saw four
  series pairs where the schematic has one shared nb1. Their inner nodes are joined in Metal2.
- The Metal1 bar across the amplifier's pair ties started 0.95 um short of them. LVS did not see
  it, but `mullion_bench/extraction.py` refused a net that touches only capacitors. The gap is closed.

## The planted ratio slip stopped reaching the benches

The generator's planted fault changed only `cells/calgen.sp` (eighteen diode units for twenty).
Once the benches simulate the drawn generator, signoff refuses to run an extraction that no
longer matches its schematic, so the fault would have been caught only as a row that could not be
measured. Drawing two of the diode rows as dummies as well shorts the cascode gate line, which
runs through those rows, and drawing the stack's top unit at 28 um without moving its source link
leaves an open. The planted fault is now the missing trim in both schematic and layout (the top
unit at 28 um, its link moved with it): LVS matches and the 1 nA output reads 1.18 to 1.52 %
high, which `generator_1n` catches at every corner.

## The iref tolerance narrowed with the drawn generator

With the generator, column load and readout simulated from their extractions, the fixed-seed
mismatch is drawn anew, since the instances of the netlist changed. In the clean-clone run of
revision c2cf358, sample 9 puts 2.4 to 2.6 % of generator error on a calibrated 100 pA in the
same direction as the pixels' own error, so `accuracy_mismatch` rose from 3.1 % to 5.1 % and
`drift_accuracy` from 3.7 % to 5.2 %, both inside 10 %. The datasheet's tolerance on iref
between calibration and readout is the headroom left above the worst sample, about 1.06 % of
error for each percent of iref, so it narrowed from ±5 % to ±4 %. The nominal column figures moved by
less than the solver's tolerance, the phase margin, now on the drawn amplifier and column load,
from 77.9 to 77.2 degrees at ff_hot, and the run took 6,395 s of CPU, about 200 s more than the
run of 9248c3e.

## The column load's bench printed a figure without an operating point

Tried on a stand-in load that leaves vbn open, `tb/colload_bias.sp` printed a sink error of
1 % and an ibuf error of 1 %. The failed operating point still opened a new plot, so the deck's
check for a new plot passed, the figures kept their initial values, and only ngspice's own exit
code flagged the run. The figures are now preset out of range and the deck fails with an error
line when any of them keeps its preset. `tests/test_block_decks.py` runs every drawn block's own
deck on stand-in blocks with known answers, in both orders where a deck picks a worst, and with
a missing value that must fail.

## The cross calibration walk fell back at every point

The first `xcal` walk gave each slice's turn on the reference pixel an idle point after it, so
that every turn started from the same state, and read row 0's currents after the four turns:
fifteen points at the corner and two after the move. Every point fell back to gmin stepping,
because each one moves a park row, `xref` or calline between no current and the full current,
which no photocurrent can hold. At tt the run took 9,284 Newton iterations and 12 s. Without
`noopiter`, so that each point first tried plain Newton, it took 10,890 iterations. The idle
points are gone: a turn now starts straight from the one before, in ten points at the corner
and two after the move, 6,540 iterations and 11 s a run at tt (about 10 s a sample with eight
runs side by side). Every reading repeats the first walk's to the last printed digit (1e-18 A,
10 nV).

## The reference rows read inside the sweep

The sweep ran four dc analyses: the walk, the reference baseline (`dc vpoint 942 943 1`), the
walk of the moved die and the moved reference rows. Each started from a fresh operating point,
and each of those fell back to gmin stepping at 500 to 750 iterations. The walk now starts at
the reference rows. Point -12 reads the 100 nA reference row from the walk's own operating point,
point -11 selects both reference rows so that col never floats, and point -10 reads the 1 nA
row. Points -9 to -5 light row 0 from 100 fA to 1 nA while it is deselected, point -4 selects it
beside the 1 nA reference row, point -3 deselects the reference row, and row 0 returns to 10 pA
by point 0. The moved die walks from -12 to 309 in one dc, so a run holds two fresh operating
points instead of four. Every point from 0 on keeps its number, so `tb/calnoise.sp` and the model
bench need no change, and only the index into the vectors moves by 12.

Park and hi are high at the reference points as in the photocurrent walk, so no step of the new
points changes either. The reference rows cannot follow the last 1 nA point instead, because park
and hi both return there and fall back to gmin stepping (above).

Newton iterations and fallbacks of a sweep run on revision efff48c, old deck against new, with
the means of the ten mismatch samples:

| Run | Fallbacks | Newton iterations | Change |
|---|---|---|---|
| tt | 6 to 4 | 16,167 to 15,249 | -5.7 % |
| tt at 70 C | 7 to 4 | 16,490 to 15,169 | -8.0 % |
| tt samples | 10.9 to 8.3 | 20,716 to 19,537 | -5.7 % |
| ss_cold | 6 to 4 | 14,750 to 13,852 | -6.1 % |
| ss_cold at 70 C | 6 to 4 | 14,721 to 13,534 | -8.1 % |
| ss_cold samples | 7.1 to 5.1 | 15,794 to 14,831 | -6.1 % |
| ff_hot | 6 to 4 | 14,389 to 12,995 | -9.7 % |
| ff_hot samples | 6.5 to 4.6 | 14,795 to 13,623 | -7.9 % |

ff_hot already runs at 70 C, so its run at 70 C is the same as the nominal one.

The 36 runs of CI took 563,714 iterations against 603,961, and the model bench's sweep at tt took
14,232, 13,411 and 14,952 against 14,698, 13,932 and 15,765 in its three samples. The cost of an
iteration did not change (the same fill-in, 2,099 non-zeroes at tt and 11,523 at ss_cold), but
the analysis times in the runs' logs varied by a factor of two with the other jobs on the
machine. Run one at a time beside the same load, the nominal run took 17.9 s of CPU against
20.0 s at ff_hot, and 23.7 s against 23.8 s at tt, where the gain is less than the spread of
repeated runs (mean of three runs each).

Every read point of `sweep.txt` and `sweep_col.txt` equals the old deck's within 0.025 uV in all
36 runs, the largest at the 10 pA points, and the reference records within 1 nV. The figures moved
in the sixth digit at most: `law_10pA` 6.944967 to 6.944984 % at ss_cold and 70 C,
`accuracy_mismatch` 4.396482 to 4.396494 % and `drift_accuracy` 3.307168 to 3.307179 % in ff_hot
sample 9, and `fpn` 0.0047793 to 0.0047807 % in ff_hot sample 5. In the model bench at tt
`fpn_model` moved from 0.7694611 to 0.7694599 % and `model_noise` from 3.676937 to 3.676939 %, and
the calibration-point spectra are equal.

One run of the 36, tt sample 5, took 430 iterations more. In that draw both reference select
flips at points -11 and -10 fall back, where the old deck's direct move from one reference row to
the other fell back once. Note also that the new start moves every later solution by a few tens
of nanovolts, which can tip a marginal step either way. On the revision before (8575cc9), tt
sample 2 gained two fallbacks in the calibration handovers that way, at the 1 mA handover from
row 7 to row 8 (around point 475) and in the 1 nA block.

Tried and not kept:

1. The handover at 10 pA, as between two pixel rows, with the 1 nA row read straight after the
   100 nA row. A step of the handover or the direct move between the reference rows fell back
   in 5 of the 12 runs at tt.
2. The direct move between the reference rows with the handover at 1 nA. Over the 36 runs the
   walk from -12 to 1 fell back nine times beyond its operating point, against five times with
   both reference rows selected for one point.
3. A larger DC iteration limit (`itl2`, 50 by default), at tt on revision 8575cc9. At 200 the
   samples fell back 5.5 times a run instead of 8.7, but every step that still fails spends its
   200 iterations first. The samples took 7 % more iterations and the nominal run 17,432 against
   15,249. At
   100 the samples took 1.8 % fewer on average, with two of them more, and the nominal runs took
   more (15,267 against 15,249 at tt, 15,847 against 15,188 at 70 C).
4. `pivrel` at 1e-2 and at 1e-5, to reduce the fill-in at ss_cold. The fill-in did not change
   (11,534 and 11,523 non-zeroes), so factoring at ss_cold still takes about seven times as long
   as at tt.

## KLU holds the sweep now

KLU had stopped an earlier sweep deck at ss_cold (above). On the present deck, with the merged
extractions and the calibration handovers, it walks all 36 runs of CI (every corner, its ten
mismatch samples and 70 C) with the same Newton iterations and fallbacks as Sparse, and every
read point of `sweep.txt` and `sweep_col.txt` equals Sparse's within 47 nV. The sweep's analysis
time, Sparse against KLU, with the other runs of each corner side by side:

| Corner (12 runs each) | Sparse (s) | KLU (s) |
|---|---|---|
| tt | 383 | 323 |
| ss_cold | 470 | 257 |
| ff_hot | 321 | 284 |

At ss_cold Sparse's pivoting fills the matrix in (11,523 non-zeroes against 2,099 at tt), and KLU
halves the time there. KLU runs no noise analysis in this ngspice, so `tb/calnoise.sp`, which the
model bench appends to the sweep, switches back to Sparse with `option sparse` before its noise
analyses. Its six spectra equal those of an all-Sparse run within a relative 5e-9. The `xcal`
walk takes KLU too: ten samples at ss_cold in 68 s of CPU against 102 s, and at tt in 68 s
against 88 s, with every cross figure equal within 1e-7 points of %. The noise bench keeps
Sparse.

## The cross switch redrew the generator's mismatch samples

The kit draws every device's mismatch in the order in which the netlist lists its instances, and
Magic's extraction lists the new cross switch among the generator's devices, ahead of two of the
1 nA stack's units. In every mismatch sample those two units now take other draws, so the rows
that carry the generator's mismatch were redrawn, while every nominal figure of
`signoff/mullion.toml` repeats within the solver's tolerance (the 1 uA error at ff_hot 0.8499 to
0.8502 %, `law_10pA` 8.095 to 8.093 %, everything else to the printed digit). The switch itself,
held open with `xbus` on vdd, moves the generator's 1 nA output by 0.00005 % at tt and 0.0007 %
at ff_hot. Worst figures of the clean-clone runs of 5634d37 and efff48c:

| Row | Limit | 5634d37 | efff48c |
|---|---|---|---|
| generator_mismatch | +-5 % | +2.611 (ff_hot sample 9) | -2.787 (ss_cold sample 10) |
| accuracy_mismatch | <= 10 % | 5.051 | 4.397 |
| drift_accuracy | <= 10 % | 5.233 | 4.506 |
| fpn | <= 1.5 % | 0.0101 | 0.0101 |
| fpn_model | <= 2 % | 0.7788 | 0.7783 |
| model_agreement | <= 2 mV | 0.0547 | 0.0543 |
| model_noise | +-10 % | 3.787 | 3.775 |

Magic's SPICE output does not list the devices in the order of its own extraction file or of
the script's placement, so moving the switch to keep the old draws was not tried. The iref
tolerance in the datasheet stays at ±4 %, which the new worst sample leaves with more room.

## The cross request could not be called cross

The plan names the sequencer's request input `cross`, but `cross` is a keyword of SystemVerilog
(the cross coverage of a covergroup), and Icarus refused the port. The input is
`cross_request`; the benches' node that drives it is still called `cross`.

## A request on the clock that read rose waited a frame

In the first cut of the pass, the idle state went to the scan on any clock with `read` high,
and a request that came on that same clock was kept until the frame's last slot: the pass began
18 us late, where the datasheet says a request while idle starts it on the next clock. The
self-checking bench's request cases at `COLUMNS = 4` found it. The idle state now starts a frame
only when no request comes with `read`, and a pending request wins.

## The flow places the array's sequencer

The flow's bench now builds the sequencer with `COLUMNS = 4` (`VERILOG_TOP_PARAMS` in
`flow/config.mk`), and `cross_request` joins `rst_n` and `read` among the inputs that get 20 %
of the period in `flow/constraint.sdc`. In the clean-clone CI runs the setup slack went from
195.8 ns (revision 1fa36b5, one column) to 195.5 ns (94174c6, four slices) and the hold slack from
0.1233 to 0.1107 ns, with no violations. A run of the flow by hand before and after the change
gave 47.76 and 53.65 uW at the typical corner, 12,363 and 14,189 um² of cells after routing, and
146 and 223 s for the flow.

## The cross pass bench within the CI budget

The first `xpass` deck held the whole array's row drivers and all four readouts. Over its first
300 us at tt it took 361 s of CPU, so the whole run, 692 us, would have cost about 960 s at one
corner. Each step below was priced on the same 300 us at tt:

| Deck | CPU, 300 us at tt | Kept |
|---|---|---|
| row drivers of the array, four holds and buffers | 361 s | no |
| level shifters only on the lines that the pass moves (sel0, cal0, both ref_sel, sh, xref_sel, each slice's drivers and xsel) | 227 s | yes |
| and one hold and buffer, on slice 0, the others read at col as the hold closes | 193 s | yes |
| and a clock of tanh edges in place of the pulse | 155 s | no |

The hold's chain of level shifter and transmission gate left `row_drivers` for a subcircuit of
its own, `hold_driver`, so that the bench takes it alone; the column and the array use it
through `row_drivers` as before, and every row of the single column repeats its figure. The
smooth clock was not kept, because every other bench with the sequencer clocks it with the
pulse, and a clock of other edges would have judged the pass on a sequencer driven unlike the
column's. The full deck at tt gave cross_strobes 32, cross_settled 0.00075 mV and cross_return
0.042 mV; the kept deck's figures at every corner are in the datasheet.

## The array model's slices share the column's pixels

The array model needs sixteen pixel laws for every slice. A sweep of the column on four more
mismatch seeds would cost about 40 s of CPU for each seed at every model run, and the pixels'
own residual after a noiseless calibration is 0.004 %, against about 1 % that the noise of the
calibration points and the pass leaves. Every slice therefore takes the sample's sixteen pixels
from the column model, and what sets the array's figures, the generators and the noise, is drawn
per slice: the generators from the `xcal` deck on the same netlist, the noise from a seed of each
slice's own.

## Sixteen slices from four seeds of the cross calibration

The `xcal` deck gives four generators and one bias distribution a run, and a model run is one
mismatch sample. Sixteen slices at tt take the `xcal` deck at the sample's seed and at the three
seeds that follow it, as the `xcal` bench numbers its samples, so every group of four shares one
draw of the bias distribution as a drawn four-slice array would. The four runs cost about 40 s of
CPU a sample.

## The drift correction leaves each slice's baseline noise

With the array's drift correction the slices' corrections still spread by 0.33 % rms at 100 pA
in one frame on the model at tt, against 0.73 % slice by slice. The rest is the noise of each
slice's own baseline, the 32 strobes of the reference phase, which every later frame is measured
against. It does not average out over the frames, and it stays the same for the session, so it
adds to the slices' spread like a calibration error rather than drawing stripes that move. The
array's FPN row is taken without drift tracking, so it does not hold this part, and the
datasheet states it beside that row. Taking the baseline over many frames, as the departures are,
would lower it.

## The planted array fault

The planted fault of the array gives slice 1's cross switch in the model the gate of slice 2's
`xsel`. Slice 1's turn then reads the reference pixel starving on its leakage, and the cross
correction puts slice 1 hundreds of percent off (412 % FPN on the tt parameters of the first
sample). The array model's own test applies the patch to a copy of the model and finds slice 1's
settled 1 nA reads 57 mV off the reference pixel's law, with every other slice on it, in about
two seconds.

## The array model left CI

The array model runs in the `model` bench's command with `--array`, after the column model, so
that it takes the column's sweep and noise runs as they are instead of running them again.
Priced at tt on three samples, the bench took 587 s of CPU, against about 145 s for the column
model alone: each tt sample added four runs of the `xcal` deck (about 10 s each), 20 s for four
slices and 80 s for sixteen in Icarus, and a few seconds of correction code. Sixteen slices print
no stripes, so they read only the four frames that the drift correction needs in place of 256,
which took their Icarus run to 57 s and the bench at tt to 510 s. At ss_cold and ff_hot a
sample adds about 35 s.

In the clean-clone CI run of af5c42a, with the array inside the `model` bench, the run took
7,854 s of CPU, past the 7,200 s that CI checks. The array added about 750 s to the `model`
bench and about 420 s to the planted dummy fault, whose row at tt runs the whole bench three
times, and its own planted fault two ff_hot runs of about 70 s. The benches that did not change
also ran 10 to 30 % longer than in the run of 1fa36b5 (the column bench 569 s against 424 s),
so the host had slowed too. The array's model now runs in `scripts/array.toml` with
`make array`, outside CI, with the same rows, and its planted fault is caught by the model's own
test. The item stays in `signoff/pending` until CI has the room for it.

## The whole-array transient ran past signoff's time-out

The first `make array` stopped after 30 minutes, signoff's default time-out for one run, with no
figure: the whole array, 64 pixels with four readouts and every driver, takes about 33 minutes
of one core for its 796 us at tt. `scripts/array.toml` sets `patience = 4`, and the run then ended
in 1,989 s. Outside CI, nothing else pays for it.

## CI time over the project's 6,000 s

Three clean-clone runs in this part of the work measured the budget:

| Revision | What it held | CPU | Beside it |
|---|---|---|---|
| 94174c6 | the cross pass bench `xpass` added | 6,245 s | three whole-array transients, a model run and unit tests |
| af5c42a | the array's model inside the `model` bench | 7,854 s | nothing |
| 336ccef | the array's model moved to `make array` | 5,639 s | nothing |

The first run was taken with other simulations on the machine, which raises every bench's CPU
time. The second failed the 7,200 s gate on its own, so the array's model left CI (see "The
array model left CI"). The third, with the same benches as the first, met 6,000 s on a quiet
machine.

Two later clean-clone runs, with documents alone changed since 336ccef and the same benches,
took 5,911 s (b01c475) and 5,127 s (3bac72b) of CPU on the quiet machine, an hour apart. The
same work varies by about 15 % between runs here, so the room left under 6,000 s is set by the
slowest run, 89 s, and not by the 361 s of the run of 336ccef.

With the generator's substrate ties (LU.b), two clean-clone runs of ca0c3fd, one straight after
the other on the quiet machine, took 6,416 s and 7,108 s of CPU with every figure equal, past
6,000 s and the second 92 s under the 7,200 s that CI checks. Summed from the analysis times in
the runs' logs:

| Bench | Runs | ca0c3fd, first (s) | ca0c3fd, second (s) |
|---|---|---|---|
| sweep | 36 | 2,571 | 2,816 |
| calrow | 3 | 903 | 1,048 |
| xpass | 1 | 683 | 770 |
| xcal | 30 | 583 | 656 |
| column | 1 | 471 | 494 |

The new extraction lists the generator's devices in another order, which changes the matrix
and the samples' draws. Run side by side, the sweep's ten tt samples took 583 s of CPU with it
and 561 s with the old one, about 4 %. The rest of the rise against the runs of the day before
is not explained by any change of the sources, and two runs of one revision here differ by 5 to
16 % a bench. CI's own run of b6a4391, the same benches, took 7,257 s of CPU and 4,155 s of
wall time and failed the 7,200 s gate. The CI time is on `signoff/pending` as `ci_time` until a
run is back under 6,000 s.

## The sweep's drive expressions

A profile (`perf record`) of one sweep run at tt, the deck of the clean-clone run of 27a24cc run
alone with ngspice, put 43 % of the samples in the PSP model's library and about a quarter in
one function of ngspice's own. The binary has no symbols; the function was told by its
disassembly, a switch on 15 node types that calls itself for the left and right operands, the
evaluator of B-source expression trees. Each row's photocurrent was a sum of about 90 range
tests (`inside()`), eighteen for each of its four handovers, and every Newton iteration
evaluated them and their derivatives in all sixteen rows.

Attempt 1 at `ci_time` (68ad8dd): every photocurrent of the sweep is now a `pwl()` table of the
point, which ngspice searches by bisection: the row's own walk, one `handover` subcircuit for
each of the four handovers that a row takes part in (on = 0 where a row has no previous or
next row) and one table for row 0's start from the reference rows. The selects and calibration
switches keep their three comparisons each. A level holds flat from a quarter point before its
point to a quarter point after it, and both ends of a table are flat, because `pwl()` extends
its end segments. This ngspice refuses the table's points as not literal when a factor stands
before `pwl()` in a subcircuit, so the gate of the row's walk and the handover's on multiply
after the table.

The run at tt alone took 25.5 s against 46.6 s, with the same Newton iterations (11,736 in the
walk and 15,249 with the moved walk). All 36 runs of the row set (ten mismatch samples and the
nominal run at each corner, and the nominal runs at 70 C) took the same iterations as before to
the last one, and no reading at out moved by more than 25 nV. The model bench walks the same
deck: its ngspice part at tt took 34 to 38 s against 65 to 71 s. Of the figures,
model_reproduces_sweep moved from 5.648e-06 to 5.852e-06 points of % and the best FPN sample
from 0.003979 to 0.003978 %; every other figure of the README's table and the datasheet
repeats.

The clean-clone run of 68ad8dd took 3,640 s of wall time and 6,355 s of CPU (6,264 s user and
91 s system), with SIGNOFF PASS on all six configurations. Its runs' wall time, summed from the
times of each run's log files, against the run of 27a24cc, which was stopped inside the
`mullion` specification at the end of the session before:

| Bench | Runs | 27a24cc (s) | 68ad8dd (s) |
|---|---|---|---|
| sweep | 36 | 1,971 | 1,223 |
| calrow | 3 | 1,005 | 1,055 |
| scan | 6 | not reached | 786 |
| xpass | 1 | not reached | 700 |
| column | 1 | 520 | 623 |
| model | 9 | 581 | 384 |
| xcal | 30 | not reached | 355 |
| flow | 1 | not read | 255 |
| planted fault `dummy_cal_on_vdd` | 3 | not reached | 398 |
| settle | 3 | 126 | 91 |

The sweep and the model bench gave about 950 s, but `calrow` and `column` ran 5 and 20 % slower
than in the run before, so the whole run stayed past 6,000 s. Profiles of `calrow`, `column`, `xpass`,
`scan` and `xcal` put 48 to 55 % of their samples in the PSP evaluation and 10 to 15 % more in
the math library under it, with no expression hot spot, so none of them has a cut of this kind.
`ci_time` stays on `signoff/pending` with this attempt recorded.

Tried beside it and not kept:

- The sequencer's output edges (the `dac_bridge`'s 150 ps) at 500 ps and 1 ns: over `calrow`'s
  first 150 us at tt they took 11,846 and 11,840 time points against 11,707 and more rejected
  steps, so an output's own edge does not set the short steps after it; the level shifters'
  edges of about 0.5 ns follow every event.
- The bench's strobe and row markers at 100 fF instead of 5 fF, to slow their 10 ps time
  constant: 9,651 time points against 9,620 over the first 130 us, no change.
- The flow on one thread: 301 s of CPU against 310 s on two, inside the spread of one run.

## Two more cuts of CI's CPU

Attempt 2 at `ci_time` (015ecf9), two cuts that change no bench:

1. NumPy's OpenBLAS on one thread for everything that `make test` runs. It starts a thread for
   every core and spins them: on eight cores the unit tests took 264 s of CPU in 119 s of wall
   time, and 122 s in the same wall time on one thread, with the same 478 tests passed. signoff
   runs the benches' own scripts on one thread already.
2. The logic bench only inside the sign-off. `make test` ran it once before `signoff run`, and
   the `logic` bench of the sign-off runs the same script again (about 35 s).

The clean-clone run of 015ecf9 took 4,049 s of wall time and 6,800 s of CPU (6,703 s user and
97 s system), with SIGNOFF PASS on all six configurations, and the README's table and the
datasheet came out as from the run of 68ad8dd. The same decks ran slower on the machine than an hour before:

| Bench | Runs | 68ad8dd (s) | 015ecf9 (s) |
|---|---|---|---|
| sweep | 36 | 1,223 | 1,472 |
| calrow | 3 | 1,055 | 1,187 |
| xpass | 1 | 700 | 780 |
| scan | 6 | 786 | 731 |
| column | 1 | 623 | 593 |
| model | 9 | 384 | 381 |
| xcal | 30 | 355 | 303 |
| flow | 1 | 255 | 247 |
| settle | 3 | 91 | 147 |
| planted fault `dummy_cal_on_vdd`, three runs | 3 | 398 | 677 |

The sweep's deck is the same in both, and took a fifth more, so two runs here differ by more
than the cut.

Attempt 3 (5060b45): the planted fault `dummy_cal_on_vdd` is judged on the first two tt samples
of `fpn_model_tt` instead of three. The faulty column falls back to gmin stepping about 45 times
a model run, and its three runs took 121, 267 and 289 s in the run of 015ecf9, with FPN of
36.6, 16.1 and 30.8 % against the limit of 2 %. `fpn_model_tt` was made for the fault, as the
typical corner's share of the locked `fpn_model`, which still holds all three samples at every
corner, so the column's own figure keeps every run it had.

The clean-clone run of 5060b45 took 3,867 s of wall time and 6,689 s of CPU (6,595 s user and
94 s system), with SIGNOFF PASS on all six configurations. The two faulty runs took 268 s
together, and the benches ran between the speeds of the two runs before (sweep 1,341 s, calrow
1,277 s, scan 862 s, xpass 786 s, column 615 s, xcal 398 s, model 385 s). Of the tables, only
the datasheet's range of `fpn_model_tt` moved, to its two samples (0.7699 to 0.7704 %).

Three recorded attempts leave `ci_time` past 6,000 s: 6,355 s (68ad8dd), 6,800 s (015ecf9) and
6,689 s (5060b45), each inside the 7,200 s that CI checks. The transients (`calrow`, `xpass`,
`scan`, `column`, `settle`) are now about half of the run, their time points crowd after the
clock's edges and the sequencer's output events, and their profiles show no expression hot
spot, only the PSP model's evaluation; the runs of one deck here also differ by up to a
fifth from one hour to the next. `ci_time` stays on `signoff/pending`, unmet, with its best
figure.


## The sense clock as logic

CI's own run of 5060b45 took 7,775 s of CPU, past the 7,200 s that CI checks, where the same
sources had taken 6,689 s here. In the co-simulated transients (`calrow`, `column`, `xpass`) the
clock was a 2 ns pulse behind 2 kOhm into an A/D bridge, an analog node that only the
sequencer's logic reads. Its four breakpoints a period cost about 23 time points in a period
where no output moved, against about 2 with no breakpoint at all, and the bridge, which sees the
threshold only at the solver's time points, moved the falling edges by up to 7 ns: the first row's
strobes were high for 256.8 ns and low for 243.2 ns in turn.

The clock is now logic (`tb/sense_clock.sp`): XSPICE's `d_osc` at 4 MHz behind an AND gate with
the bench's run signal, so that every edge falls on the 250 ns grid (rising at 126.1 ns + k *
250 ns, where the pulse crossed its threshold nominally). reset, read and the cross request
keep their A/D bridges.

A clock with no analog trace at all took 27,012 time points over `calrow` at tt instead of
48,635, but twice printed "Error: time reversal in Icarus Shim VPI", at the ends of the two
frames (329.626 us and 411.626 us), as an earlier try with the same oscillator had. As
d_cosim's source reads, it runs the logic only up to an accepted time point and cannot run it
back: when an accepted step
spans a clock edge and the logic's outputs change at the edge, d_cosim cuts the step back to the
edge, and where that shorter step then failed, the solver stepped back to 329.6115 us with the
logic already at 329.626 us. Each clock edge now also starts a 125 ns ramp of a `dac_bridge` on
a node that only 1 MOhm loads. Its corners are breakpoints on every edge, so no accepted step
spans an edge, and the ramp's far end falls on the next edge, so an edge costs one breakpoint
and an idle period about nine time points.

Runs of one corner each (`signoff sim`, three benches beside each other on this machine):

| Bench | Corner | Pulse clock (s) | Logic clock (s) | Newton iterations |
|---|---|---|---|---|
| calrow | tt | 418 | 278 | 163,152 to 126,536 |
| calrow | ss_cold | 428 | 255 | 163,444 to 122,632 |
| calrow | ff_hot | 429 | 274 | 165,878 to 130,892 |
| column | tt | 614 | 413 | 251,084 to 203,593 |
| xpass | ff_hot | 784 | 480 | 347,769 to 253,036 |

The pulse clock's times are from the clean-clone run of 5060b45. `calrow` at tt took 32,030
time points instead of 48,635.

No run printed an error or a time reversal. Figures, pulse clock to logic clock:

- `calrow` at tt: `calrow_slope` 51.1040 to 51.1037 mV/decade, `calrow_settled` 0.0061 to
  0.00586 mV, `reference_settled` 0.01299 to 0.01181 mV, `reference_scatter` 0.00233 to
  0.00194 mV, `calrow_time` 106.628 to 106.627 us, `power` 0.381281 to 0.381267 mW. The
  strobes of a calibration point scatter less (0.74 to 0.64 uV at 100 nA), as every period now
  has the same length.
- `calrow` at ss_cold and ff_hot: `calrow_slope` 46.1154 to 46.1148 and 58.6689 to 58.6677
  mV/decade, `calrow_settled` 0.00326 to 0.00311 and 0.01182 to 0.01173 mV, `reference_settled`
  0.01447 to 0.01067 and 0.02308 to 0.02975 mV, `power` 0.338955 to 0.33895 and 0.424801 to
  0.424783 mW.
- `column` at tt: `column_function` 0.5382 to 0.5357 %, `supply_step` 7.3182 to 7.3195 %.
- `xpass` at ff_hot: `cross_settled` 0.000733 to 0.000722 mV, `cross_return` 0.05636 to
  0.05562 mV, `cross_return_ref100` 0.00019 to 0.00105 mV and `pass_spread` 0.0011 to 0.0023 %
  (both printed only).
- The whole array outside CI (`make array`'s `array` bench at tt, `tb/array_frame.sp`): 1,654 s
  against about 2,000 s, with no time reversal, and its spread of row 0 between slices 0.0091 %
  (0.0087 % in the run of 94174c6), 0.30 % against 100 pA as before.

The scan's 24 static holds each ran on for 5 ns after the read at 1000 ns, with sh tracking
again from 1000 ns: that edge cost a sixth of a hold's Newton iterations (1,243 to 1,044 a
hold at tt) and reads nothing, so a hold now ends at 1001 ns with sh still holding. Both scenes'
`scan_coupling` at tt repeat to the printed digit (0.21211 and 0.28037 %), in 123 and 119 s
against 145 and 143 s in the clean-clone run of 5060b45.

Tried and not kept: the scan's step limit at 100 ns instead of 25 ns took 10 % fewer time points
but moved `scan_coupling` at tt from 0.2121 to 0.2352 %; gmin steps of 3 or 5 instead of dynamic
gmin stepping in `xcal` took 16,817 Newton iterations over the walk of an ss_cold sample
against 6,255, and source stepping alone failed at the first point. The planted model fault on
the first tt sample of `fpn_model_tt` alone, which would have saved its slower faulty run, is
refused by signoff: a row with samples needs two or more. The flow on the platform's
own routing tracks instead of the cells' grid left 495 violations after the detailed router's
first iteration against 252, and was stopped in its second after 3.5 minutes of CPU; the whole
route on the cells' grid took 226 s.

The clean-clone run of 3a19950 took 3,949 s of wall time and 6,862 s of CPU (6,764 s user and
98 s system), with SIGNOFF PASS on all six configurations and the same Newton iterations as the
runs above. The machine ran slower than for the run of 5060b45, and unevenly: the unchanged
decks took 1,510 s against 1,341 s (`sweep`), 496 s against 366 s (the `model` bench's ngspice
and vvp) and 427 s against 398 s (`xcal`), and `column` took 620 s where `signoff sim` had
taken 413 s for the same 203,593 iterations. `calrow` took 1,011 s, `xpass` 699 s and `scan`
845 s. The two faulty model runs of `dummy_cal_on_vdd` took 125 and 135 s of ngspice, against
86 and 78 s before, for the same 35,302 and 38,858 iterations. With a fifth to a third between
runs of the same deck, the run's CPU says less than the iterations do.

The clean-clone run of 3d86cab, an hour later with only documents changed, took 3,544 s of wall
time and 5,964 s of CPU (5,874 s user and 90 s system), with SIGNOFF PASS on all six
configurations and the same figures: `sweep` 1,060 s, `calrow` 845 s, `xpass` 797 s, `scan`
793 s, `column` 491 s, `model` 422 s (400 s of ngspice and vvp), `xcal` 406 s, the flow 272 s
and the two faulty model runs 121 and 140 s of ngspice. That is inside the project's 6,000 s by
36 s, where the same benches took 6,862 s in the run before, and CI's own machine took 16 % more
than this one on 5060b45, so `ci_time` stays on `signoff/pending` until CI's own run is inside
6,000 s.

The last clean-clone run, of d2710eb (documents only after 3a19950), took 4,593 s of wall time
and 8,090 s of CPU (7,982 s user and 108 s system), past CI's gate of 7,200 s, with SIGNOFF PASS
on every configuration and the same figures. The unchanged decks ran far slower than an hour
before: `sweep` 1,928 s against 1,060 s, `scan` 1,135 s against 793 s, `calrow` 1,284 s against
845 s, `xcal` 489 s against 406 s. Three clean-clone runs of the same benches within three hours
took 6,862 s, 5,964 s and 8,090 s, so on this machine the run's CPU is decided by the machine's
speed at the time more than by these cuts; the gate is not shown to hold, and `ci_time` stays
open with that record.

The clean-clone run of bacfcef, with the latch-up check and the scan's holds at 50 ns, took
4,603 s of wall time and 8,146 s of CPU (8,057 s user and 88 s system), with SIGNOFF PASS on
every configuration and every figure of the results table as before, and failed the 7,200 s
gate: `sweep` 1,636 s, `scan` 1,305 s, `calrow` 1,253 s, `xpass` 754 s, `column` 683 s, `xcal`
640 s, `model` 538 s and the flow 338 s. The flow's detailed router alone took 276 s of CPU for
the sequencer's 899 instances, in four optimisation iterations of about a minute each (252, 107,
139 and 51 violations, then none). The placer raises any target density below 0.78 to 0.78 on this core
("too low for the available free area"), so a place density of 0.45 instead of 0.6 left the
placement, the router's violations and every flow figure as they were; the cells fill the core
so far that only a larger die would leave the router room. A global routing adjustment of
0.5 instead of 0.3 (235, 91 and 71 violations) took 252 s of the router's CPU against 238 s for
the unchanged flow run beside it, so neither was kept.

The clean-clone run of b510d48 (documents only after bacfcef), started 95 minutes after that of
bacfcef, took 3,879 s of wall time and 6,766 s of CPU (6,694 s user and 72 s system), inside the
7,200 s gate and past 6,000 s, with SIGNOFF PASS everywhere and the same figures: `sweep` 1,564
s, `calrow` 982 s, `scan` 878 s, `xpass` 648 s, `column` 581 s, `model` 484 s, `xcal` 409 s and
the flow 242 s.

Two jobs at once cost more CPU than one for the same work. On the quiet machine the sweep's tt
deck took 37.9 and 38.4 s of CPU run alone, and 44.5 and 43.1 s with two copies side by side,
about 15 % more (see "Sign-off on one job" below for what `make test` runs now).

signoff runs the law_10pA point (`at = {temp = 70}`) of the sweep at ff_hot as a run of its own,
`ff_hot_temp_70`, whose deck is the same as that of `ff_hot`, which already runs at 70 C: about
35 s of CPU that the project's files cannot save.

## Where the sweep's Newton iterations go

The sweep's walk at tt, run in pieces that each start from the same operating point, takes 732
iterations for that operating point (gmin stepping), 192 for each row's 20 photocurrent points,
213 for each 21-point calibration handover, and 710 to 740 more at the first calibration point of
each current, where gmin stepping starts again. A point at which no drive changes takes two
iterations. So every step of the walk costs about ten Newton iterations, whether it moves a
photocurrent or a handover: the PSP model has no voltage limiting, and Newton walks back an
exponential that it overshot in steps of a few thermal voltages. The walk's cost is therefore
its number of steps; two thirds of them are the calibration handovers, which replace an
operating point of about 730 iterations at each of the 32 calibration points.

The scan's static holds now hold at 50 ns instead of 750 ns. The row is selected from the
operating point, so nothing moves before the hold; at tt four rows read the same to 0.003 uV,
each hold took 988 Newton iterations against 1,044, and both scan figures repeat within
0.00001 points of %. Of a hold's iterations, about 630 are its operating point.

## Sign-off on one job

Attempt 6 at `ci_time` (d575c58): signoff on one job, and the scan's shorter gmin steps.
CI's own run of b510d48 took 8,027 s of CPU in 4,484 s of wall time and failed the 7,200 s gate,
with SIGNOFF PASS on every configuration, as the clean-clone run of bacfcef had. Runs side by side slow each other down, and the gate counts the loss. In rounds taken in
turn on the otherwise quiet machine, the sweep's tt deck took 36.9, 46.1 and 45.3 s of CPU alone
and 48.2 to 55.0 s with a second copy beside it, while the machine's own speed drifted; an
earlier set gave 34.1 to 38.3 s alone and 42.2 to 51.3 s in pairs. The first 130 us of `calrow`
at tt took 82.2 s alone and 90.8 and 92.4 s in a pair. So a pair costs the walks about a fifth
more and the transients about a tenth, and `make test` now runs signoff on one job, whose wall
time is about its CPU time.

The clean-clone run of d575c58 (one job, and the scan's gmin steps below) took 6,544 s of wall
time and 6,622 s of CPU (6,545 s user and 77 s system), inside the 7,200 s gate and CI's two
hours, with SIGNOFF PASS on every configuration and every figure of the results table as
before. Counting each run from the end of the one before it: `sweep` 1,429 s, `calrow` 900 s,
`scan` 891 s, `xpass` 739 s, `column` 580 s, `xcal` 494 s, `model` 473 s and the flow 256 s,
against 1,564, 982, 878, 648, 581, 409, 484 and 242 s on two jobs in the run of b510d48. The
sweep and `calrow` ran about a tenth faster and the model bench 2 %, while `xcal` and `xpass`,
the last two, took a fifth and a seventh longer: the machine's speed at the time again moved the figure as much as
the cut, and the run stayed past 6,000 s.

The scan's static holds now start a gmin step over after 25 Newton iterations (`itl2`) instead of
50, so a step that does not converge fails sooner and the next one is smaller. Over four holds
of scene 1 that took 3,058 iterations against 3,946 at tt, 3,156 against 3,320 at ss_cold and
3,178 against 4,066 at ff_hot, with every read within 2 nV. The six scan runs gave
`scan_coupling` within 0.00003 points of % of the run before. The scan runs no dc sweep, which
`itl2` also limits; the sweep's select moves take 32 iterations a point.

Tried and not kept:

- The sense clock's marker ramp on rising edges alone: a flip-flop clocked with the oscillator
  toggles while run is high and starts a 250 ns ramp. `calrow` at tt took 112,877 Newton
  iterations against 126,536 and 29,014 time points against 32,030, but its held samples moved by
  up to 14 uV and the first 100 nA strobe no longer matched the rest (their scatter 2.8 uV
  against 0.6 uV), and `calrow_slope` moved by 0.009 to 0.011 mV/decade at all three corners.
  A likely cause, not run down: the buffer still settles when a sample is read, and without the
  breakpoint on the falling edge the solver crosses that settling in steps of up to 100 ns; the
  100 ns step limit was shown to move no held sample by more than 1.2 uV with breakpoints on both
  edges. No run at a shorter step limit was made to tell which reading is closer. With the
  flip-flop's delays left at their defaults, its ramps started 1 ns after the clock's edges and
  `reference_settled` read 0.252 mV.
- Handovers in the cross calibration walk: a bench current on every pd node that a turn moves,
  up to 1 mA in decades between two reads and zero around each read. Every turn also moves `hi`,
  whose generator replica no current on a pd can hold, so each turn still fell back to gmin
  stepping (tt sample 1: 12 gmin steppings as before, 8,337 iterations against 6,267).
- A sequencer die of 190 um instead of 170 um: the detailed router took 136 s of CPU against
  224 s, but the placed design grew from 13,122 to 15,047 um2 with the repair of its longer wires,
  and its power at the typical corner from 53.6 to 67.7 uW.
- `itl2` of 25 for the model bench's noise operating points, after the walk: 8 % fewer of their
  iterations at tt sample 1 and 36 % at ff_hot sample 2, an estimated 15 s over the nine runs,
  each of whose spectra it moves.
- `gminfactor` of 1e4 in the sweep instead of 1e5: over seven runs of the first walk, from 5 %
  fewer iterations to 3 % more (reads within 20 nV at tt and tt sample 5).
- Other gmin steps in the cross calibration walk, whose ten points each fall back to gmin
  stepping: at tt sample 1, `itl2` of 40 took 6,103 iterations against 6,267, 10 to 30 took 2 to
  73 % more, and `gminfactor` of 1e3, 1e4, 1e6 and 1e7 took 11 to 26 % more.

