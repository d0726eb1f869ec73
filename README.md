# Mullion-Log

Mullion-Log is a self-calibrating logarithmic pixel column for a wide-dynamic-range image sensor
in IHP SG13G2. It holds sixteen weak-inversion logarithmic pixels, a calibration current
generator, a column load, a sample-and-hold with a 1 pF MIM capacitor and a two-stage Miller
buffer, all in sg13_hv devices on one 3.3 V supply, with 37 level shifters from the 1.2 V logic.
At reset release a SystemVerilog sequencer injects 100 nA and then 1 nA into every pixel through
its calibration switch and strobes the held output 32 times at each. The Python correction code
averages the strobes, fits each pixel to V = a + b·ln(I) and inverts the fit, so that four
decades of photocurrent come out with a small residual fixed pattern noise. Two reference rows,
pixels without a photodiode that carry the generator's 100 nA and 1 nA, are read in every frame,
and the correction code moves every pixel's fit by their change since calibration, so the
calibrated current follows the die's temperature and supply. Four columns form an array of
slices with one reference pixel that measures every slice's generator, so the correction code can
put all slices on one scale (see Array below).

```
  pd0..pd15 (photodiodes)          iref 1 uA                  ibias 1 uA
        |                              |                           |
        |                       +------v-------+            +------v-------+
        |         calline       | calgen       |            | colload      |
        |   +------------------>| 100 nA, 1 nA |            | vbn, ibuf    |
        |   |                   +------^-------+            +---+------+---+
 +------v---+----------------------+   | hi, hi_b               |vbn   |ibuf
 | pixel_column                    |<--)------------------------+      |
 | 16 pixels, a dummy pixel at     |<--+ ref_line (idle 1 nA)          |
 | each end, reference rows at     |   |                               |
 | 100 nA (on park) and 1 nA       |   |                               |
 +--^--------^--------^-------+----+   |                               |
    | sel    | cal    | park  | col    |                               |
    |        |        |   +---v--------)--+     +----------------------v--+
    |        |        |   | sample_hold   |---->| buffer (miller_amp),    |--> out
    |        |        |   | 1 pF cap_cmim |     | unity gain, into 1 pF   |
    |        |        |   +---^-----------+     +-------------------------+
 +--+--------+--------+-------+-------+--+
 | drivers: 37 level shifters,           |
 | 1.2 V true and complement to 3.3 V    |
 +--^------------------------------------+
    | sel, cal, hi, sh, park, ref_sel (1.2 V)
 +--+------------------------------------+
 | rtl/sequencer.sv, 4 MHz               |--> strobe, row, cal_done
 +---------------------------------------+
```

## Results

Five blocks are drawn in Magic and each signs off on its own configuration, with zero DRC
errors in the kit's KLayout deck, an LVS match and one row on the block alone, simulated on its
extraction. Every part of their N+Activ in the p-well lies within the 20 um of LU.b from a
substrate tie, measured point by point by `make latchup` (farthest: calgen 19.68 um):

| Block | Configuration | Row on the block | Figure, worst corner | Area |
|---|---|---|---|---|
| pixel_column | `signoff/pixel_column.toml` | pixel slope, every drawn pixel, >= 40 mV/decade | 46.1 mV/decade (ss_cold) | 8868.4 um2 |
| calgen | `signoff/calgen.toml` | both outputs into a pixel-like load, within 1 % | 0.238 % (ff_hot) | 15021 um2 |
| colload | `signoff/colload.toml` | vbn's copy into a pixel sink against 3 uA, within 10 % | +6.11 % (ff_hot) | 5212.5 um2 |
| sample_hold | `signoff/sample_hold.toml` | hold pedestal at col levels, within 1 mV | -0.625 mV (ff_hot) | 923.1 um2 |
| miller_amp | `signoff/miller_amp.toml` | phase margin in unity gain into 1 pF, >= 55 deg | 76.1 deg (ff_hot) | 8803.2 um2 |

The level shifters (`levelshift`, in `drivers`) are still schematics. The planted layout faults
(a select gate on the calibration line in the core, one generator diode unit's gate on the rail)
are caught by LVS.

Every bench of the column (sweep, settle, noise, calrow, column, scan, stab and calgen)
simulates the extractions of every drawn block it reaches (Magic's, with each device's fingers
merged), with the level shifters as schematics. The level shifters' own bench (drivers) is the
one schematic row. The model rows come from the real-number model (`model/column_model.sv`),
which the `model` bench sets at each corner and mismatch sample from its own sweep and `.noise`
runs of the extracted column and then runs with the sequencer's RTL. The flow rows come from the
sequencer placed and routed by the PDK's stock OpenROAD flow. The Simulated column below says
which. Each figure below was made by the `signoff run signoff/mullion.toml` of the clean-clone
CI run of revision d575c58, which gave SIGNOFF PASS on every configuration within CI's CPU gate
(see the end of this page); the runs of b510d48 and bacfcef, before the scan's shorter gmin
steps, gave the same figures.
The flow rows come from the sequencer built for four slices. What each change of the benches
moved is in `doc/design_notes.md`. The corners are tt (3.3 V, 27 C), ss_cold (2.97 V, 0 C) and
ff_hot (3.63 V, 70 C). Figures with mismatch are the worst of their fixed-seed samples.

<!-- results: written by scripts/results.py from build/signoff/mullion/report.json -->

| Row | Limit | Worst figure | Unit | Where | Simulated | Status |
|---|---|---|---|---|---|---|
| fpn | <= 1.5 | 0.01014 | % | ss_cold sample 6 | extracted | pass |
| fpn_uncalibrated | printed only | 13.33 | % |  | extracted | stretch |
| slope | >= 40 | 46.12 | mV/decade | ss_cold | extracted | pass |
| accuracy | <= 10 | 0.8502 | % | ff_hot | extracted | pass |
| law_10pA | <= 10 | 8.093 | % |  | extracted | stretch |
| settling | <= 1 | 0.203 | mV | ss_cold | extracted | pass |
| phase_margin | >= 55 | 77.2 | deg | ff_hot | extracted | pass |
| noise | <= 500 | 154 | uV rms | ff_hot temp=70 | extracted | pass |
| calrow_strobes | = 32 | 32 |  | tt | extracted | pass |
| calrow_slope | >= 40 | 46.11 | mV/decade | ss_cold | extracted | pass |
| calrow_settled | <= 0.1 | 0.01173 | mV | ff_hot | extracted | pass |
| calrow_time | <= 125 | 106.6 | us | tt | extracted | pass |
| power | <= 0.7 | 0.3813 | mW | tt | extracted | pass |
| column_function | <= 10 | 0.5357 | % | tt | extracted | pass |
| fpn_model | <= 2 | 0.7763 | % | ss_cold sample 3 | model | pass |
| calibration_time | <= 2 | 1.801 | ms | tt sample 1 | model | pass |
| model_agreement | <= 2 | 0.05431 | mV | ff_hot sample 2 | model | pass |
| logic_bench | <= 0 | 0 |  | tt | RTL | pass |
| logic_reset | <= 0 | 0 |  | tt | RTL | pass |
| flow_violations | <= 0 | 0 |  | tt | routed sequencer | pass |
| flow_setup | >= 0 | 195.5 | ns | tt | routed sequencer | pass |
| flow_hold | >= 0 | 0.1107 | ns | tt | routed sequencer | pass |
| generator_100n | >= -1 and <= 1 | 0.004633 | % | ff_hot | extracted | pass |
| generator_1n | >= -1 and <= 1 | 0.2385 | % | ff_hot | extracted | pass |
| generator_mismatch | >= -5 and <= 5 | -2.595 | % | ss_cold sample 4 | extracted | pass |
| accuracy_mismatch | <= 10 | 3.768 | % | ff_hot sample 3 | extracted | pass |
| drift_accuracy | <= 10 | 3.757 | % | ss_cold sample 3 | extracted | pass |
| drift_uncorrected | printed only | 99.18 | % |  | extracted | stretch |
| drift_spread | printed only | 0.1097 | % |  | extracted | stretch |
| reference_settled | <= 0.1 | 0.02975 | mV | ff_hot | extracted | pass |
| reference_strobes | = 32 | 32 |  | tt | extracted | pass |
| reference_scatter | printed only | 0.001941 | mV |  | extracted | stretch |
| supply_step | printed only | 7.319 | % |  | extracted | stretch |
| scan_coupling | <= 1 | 0.2861 | % | ff_hot scene=1 | extracted | pass |
| level_shift_delay | <= 20 | 1.532 | ns | ss_cold | schematic | pass |
| model_noise | >= -10 and <= 10 | 3.776 | % | ss_cold sample 1 | model | pass |
| model_reproduces_sweep | <= 0.01 | 5.852e-06 | % | tt sample 3 | model | pass |
| fpn_model_tt | <= 2 | 0.7704 | % | tt sample 1 | model | pass |
| cross_error | <= 0.3 | 0.006585 | % | ss_cold sample 9 | extracted | pass |
| cross_spread | printed only | 2.098 | % |  | extracted | stretch |
| cross_drift | printed only | 0.1036 | % |  | extracted | stretch |
| cross_strobes | = 32 | 32 |  | ff_hot | extracted | pass |
| cross_settled | <= 0.02 | 0.0007219 | mV | ff_hot | extracted | pass |
| cross_return | <= 0.1 | 0.05562 | mV | ff_hot | extracted | pass |
| cross_return_ref100 | printed only | 0.00105 | mV |  | extracted | stretch |
| pass_spread | printed only | 0.002271 | % |  | extracted | stretch |

Verdict of that run: PASS.

<!-- end of results -->

The rows not met, and the parts not built yet, are listed in `signoff/pending`, which CI prints.
The operating conditions and the main curves are in the datasheet (`doc/datasheet.md`), whose
plots come from `make typical` and `make array` followed by `make plots`. The review of the plan is in
`doc/design_review.rst`, and each failure met during the design, with its cause and fix, is in
`doc/design_notes.md`.

## Getting started

You need the machine's own tools, which no package registry serves: `signoff`, ngspice 45 with
its XSPICE d_cosim and Icarus support, Icarus Verilog 13 (the one that matches ngspice's
`libvvp`), Magic, KLayout (which `signoff` runs for DRC), OpenROAD and Yosys with the
OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Python 3.11 with numpy and pytest is
installed by `.ci/run`, and matplotlib only for `make plots`.

To run the typical corner, which sweeps photocurrent through all sixteen rows and moves the
die for the drift figures, calibrates row 0 with the sequencer in co-simulation through the
reference phase and two frames, shows the buffer's phase margin, runs the real-number model
on two mismatch samples and the array's cross calibration on two more, side by side, ending
with a table (about 3.5 minutes on 8 cores, most of
it the co-simulation):

    make typical

`make plots` then redraws the datasheet's plots from those runs and from `make array` (it
needs matplotlib).

To run the array outside CI: the power of four slices at every corner, the array's real-number
model with four slices at every corner and sixteen at tt (about 20 minutes of CPU), and then the
whole four-slice array in one transient at tt, with row 0 of every slice calibrated, the cross
pass run by the sequencer and one frame with row 0 of every slice lit with 100 pA, printing the
spread between slices with and without the cross correction (about 35 minutes of one core):

    make array

To place and route the sequencer through the PDK's stock OpenROAD flow, at the slow and fast
Liberty corners, and print its routing and antenna violations, worst setup and hold slack and
its power at the typical corner (about 2 minutes, on two threads, in `build/flow`):

    make flow

To build everything from source and run every test and sign-off check, as CI does:

    make test

`make test` builds the sequencer for co-simulation, the model and the drawn blocks' GDS and extractions, measures
each block's farthest N+Activ from a substrate tie against LU.b (`make latchup`), runs the unit
tests of the correction code and the benches' scripts (pytest), and then runs `signoff run` whole on every
configuration in `signoff/`, whose `logic` bench runs the sequencer's self-checking bench and reset test in
Icarus, one run at a time, because two runs side by side cost each other a tenth to a fifth more
CPU (`make test SIGNOFF_JOBS=2` runs two at once). The last line that `signoff` prints
is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, and `SIGNOFF FAIL` fails the run. `.ci/run` installs what it
uses and then calls `make test`.

## Ports

The analog pins, the supplies and the sequencer's own pins are in the pin table of the
datasheet. The column's logic inputs, which the sequencer drives through the level shifters,
are:

| Port | Level | Function |
|---|---|---|
| sel_in, sel_inb (16 each) | 1.2 V | row select, true and complement |
| cal_in, cal_inb (16 each) | 1.2 V | calibration switch, true and complement |
| hi_in, hi_inb | 1.2 V | 1 steers 100 nA, 0 steers 1 nA onto calline |
| sh_in, sh_inb | 1.2 V | 1 tracks, 0 holds |
| park_in, park_inb | 1.2 V | 100 nA reference row on calline when no row calibrates |
| ref_sel_in, ref_sel_inb (2 each) | 1.2 V | select of the 100 nA (0) and the 1 nA (1) reference row |

## Operation

After reset release, each row in turn is selected and its calibration switch closed. The
generator sinks 100 nA for a wait of 32 clocks and 32 strobes of 2 clocks, then 1 nA for a wait
of 200 clocks and 32 strobes of 4 clocks, so a row takes 424 clocks (106 us). A reference phase
follows: every calibration switch open, `hi` and `park` high, a wait of 160 clocks for the 1 nA
reference row, which gets no current during each 1 nA point, to recover, and then 32 pairs of
readout slots of the 100 nA and the 1 nA reference row. `cal_done` rises 7204 clocks (1.80 ms)
after reset release. Each strobe marks a held sample, and `row` names it (16 and 17 for the
reference rows).

While `read` is high after `cal_done`, rows are scanned in order at 4 clocks (1 us) a row, and
each frame ends with the two reference rows, 18 slots in all. In the first clock of each slot the
previous row is held and strobed while it is still selected, and the next row is selected one
clock later, so every readout sample, and every sample of the reference baseline, is held 750 ns
after select. The correction code (`mullion/drift.py`) averages the reference reads of the last N
frames (N = 4 in the benches), compares them with the baseline and moves each pixel's two
calibration points by the change. The datasheet gives the accuracy after 20 K and 100 mV of
drift, the frame count against noise and a supply step, and the change of iref that the
accuracy allows.

The generator needs about 60 us after the supply is up before its 1 nA output is settled, so
reset must be released at least 100 us after power-up.

## Array

Several columns are built as an array of slices (`cells/array.sp`, four slices). A slice
(`cells/slice.sp`) is the column without its level shifters, and the single column
(`cells/column.sp`) is one slice with its drivers, with the cross switch held open. In the array,
one set of level shifters drives the row lines `sel`, `cal`, `ref_sel` and `sh` of all four
slices, and each slice has its own `hi`, `park` and cross select `xsel`. One 1 uA `iref_a` and
one 1 uA `ibias_a` are copied into every slice by the bias distribution (`cells/biasdist.sp`).

```
  iref_a, ibias_a
        |
   +----v-----+  iref[k], ibias[k]  +---------+ +---------+ +---------+ +---------+
   | biasdist |-------------------->| slice 0 | | slice 1 | | slice 2 | | slice 3 |--> out0..out3
   +----------+                     +-+-----+-+ +----+----+ +----+----+ +----+----+
                            col0, vbn0 |     | xsel0  | xsel1     | xsel2     | xsel3
        +--------+            +--------+     +--------+-----------+-----------+----- xbus
        | xref   |<-----------+ (read through slice 0's hold and buffer)
        | pixel  |<----------------------------------------------------------------+
        +--------+
```

Each slice calibrates against its own generator, whose mismatch moves all sixteen calibrated
currents of the slice together and would show as vertical stripes. The generator has a cross
switch from calline to `xbus`. In the cross pass each slice in turn opens every calibration
switch and its park switch and closes its cross switch, so its generator's 100 nA and then 1 nA
flow into the reference pixel `xref` (a pixel without a photodiode), which is read through slice
0's readout. The correction code (`mullion/cross.py`) turns the reads into each slice's currents
against the array's mean, i100[k] = 100 nA · exp((y100[k] − mean y100) / b_r) with
b_r = mean(y100 − y1) / ln 100, and likewise at 1 nA, and fits each slice's pixels with them.
The sequencer, built with `COLUMNS = 4`, calibrates all slices in parallel as one column and
runs the cross pass on request: a rising edge of `cross_request` after `cal_done` (or before it,
kept until calibration ends) starts the pass once the frame being read is finished. Each slice
takes a turn of 424 clocks on `xref`, shaped like a row's calibration, its strobes marked with
row 18 and the slice's number on `column`; after 160 clocks more `cross_done` rises and frames
resume. The pass takes 464 us for four slices and 1.74 ms for sixteen. Frames before the first
pass carry the uncorrected spread between slices. In frames, the array's drift correction
(`mullion.drift.array_running`) takes the die's common change from the mean of all slices'
reference reads and each slice's own departure over many more frames, so it draws no stripes.
The array's pins, the request's cases, the pass and its figures are in the datasheet.

| Port | Level | Function |
|---|---|---|
| iref_a, ibias_a | 1 uA each | the array's references, drawn from the pins |
| out0 to out3 | analog | each slice's buffer output |
| sel_in, cal_in, ref_sel_in, sh_in and complements | 1.2 V | row lines shared by the four slices |
| hi_inK, park_inK, xsel_inK and complements | 1.2 V | steering, park and cross select of slice K |
| xref_sel_in, xref_sel_inb | 1.2 V | puts `xref` on slice 0's column |
| cross_request | 1.2 V | the sequencer's input: a rising edge requests one cross pass |
| cross_done, column | 1.2 V | the sequencer's outputs: the pass has ended; the slice a pass strobe measured |

From the CI run named at the end of this page, worst of ten mismatch samples at each corner:
after the cross correction each slice's generator agrees with its own pixel's current within
0.0066 % (`cross_error`, limit 0.3 %), against a spread of up to 2.5 % without it, and one
pass stays good to 0.13 % after the die has moved 20 K and 100 mV.

On the array's real-number model (`model/array_model_tb.sv`, run by `make array` outside CI),
with the sequencer at `COLUMNS = 4` and generators drawn from the `xcal` deck at the same
corner, the FPN over all
pixels of four slices after calibration and the cross correction is 1.06 % in the worst of 200
noise draws (`array_fpn_model`, limit 2 %, aim 1.2 %), against 2.8 % without the correction and
0.78 % for one column. Sixteen slices print 0.89 % at tt. cal_done still rises 1.80 ms after
reset release, and the pass takes 0.46 ms for four slices and 1.74 ms for sixteen. The whole
array on transistors (`make array`) takes row 0's spread between slices from 1.2 to 2.6 % down
to 0.01 % in two mismatch samples, and four slices draw 1.54 mW at tt. These figures come from the
runs named in the datasheet's array section. The array's model costs about 1,400 s of CPU with
its planted fault, which CI cannot pay for yet (see `signoff/pending`), so it is not part of
CI.

## Layout

The pixel column core is drawn in Magic by `layout/pixel_column.tcl` from the PDK's own device
generators, and `make layout` writes `build/layout/pixel_column.gds`. The core is 44.3 um wide
and 200 um tall. Its rows are stacked at a pitch of 10 um in one orientation: the 1 nA and the
100 nA reference row at the foot, a dummy pixel, pixels 0 to 15 and a second dummy pixel at the
top. Each row holds the 28-finger load with the calibration switch on its left, then the
follower, the sink and the select switch. calline runs in Metal2 at the left edge from the
100 nA reference row up, and the 1 nA reference row's switch has its own short Metal2 line
(`ref_line`) below it, which stops under the row lines so no select edge reaches the generator's
1 nA output. vbn and col run in Metal2 at the right edge,
and vdd and vss in Metal4 straps. The row lines run in Metal3 over the vdd Metal2 shield of the
load, and each pd bar lies in Metal1 under a vss Metal2 strip beside the substrate ties. The
photodiode attaches to the labelled pd pin on that bar. `make layout-png` draws
`doc/pixel_column.png` from the GDS.

`make layout` also extracts each GDS with Magic (flat, capacitance only, every coupling kept)
and merges the parallel fingers and units of every device into one device with their summed
width, finger count and junctions (`mullion_bench/extraction.py`), because Magic lists every one of a
load's 28 fingers as a device. It keeps each MIM capacitor and resistor as drawn, drops dummies
whose drain, gate and source share one net (as LVS does), and shares a resistor body's
capacitance between the resistor's ends, since Magic gives the body a net of its own. The
result, `build/layout/BLOCK.spice`, is the block's `extracted` netlist in its own configuration
and in `signoff/mullion.toml`, and `signoff` matches it against the schematic in LVS. Inner nets
carry labels with the schematic's names, such as `xpix1_src` in the core and `cs0` to `cs3` in
the generator's stack. `tests/test_extraction.py` checks for every drawn block that each net's
capacitance, each finger's junctions and each passive equal those of the extraction that
`signoff extract` makes from the same GDS, and that every coupling onto pd survives.

![Layout of the pixel column core, reference rows at the foot](doc/pixel_column.png)

The wiring capacitance of pd and its couplings below were read from the extraction, and they
are the same in every pixel:

| Net | Capacitance to pd |
|---|---|
| all nets | 22.7 fF |
| vdd and vss (shields) | 22.4 fF |
| src, the follower's own source | 227 aF |
| cal of the same row | 39.7 aF |
| calline | 19.8 aF |
| vbn | 14.0 aF |
| cal of the row below | 7.5 aF (none in pixel 0) |
| pd of each neighbouring row | 3.4 aF |
| sel of the same row | 1.8 aF |
| sel of other rows, col, park | none extracted |

The cal lines move only during calibration, and each row's calibration points are taken while
its own switch holds pd on calline. During readout only the select lines and col move, which
the `scan` bench measures.

The readout and the generator are drawn the same way, one script a block, and `make layout-png`
draws each picture from its GDS.

The generator (`layout/calgen.tcl`, 104.9 um by 143.2 um) places every mirror unit with its cascode
unit on one shared diffusion, sources on the left, in arrays with a dummy row at each end. The
10:1 mirror has its two output units in the middle of the ten diode units, the pMOS turnaround
is ABBA, and the 1 nA stack of five sits in the middle of the twenty parallel diode units, so
each group shares one centroid. The 1 nA output's node runs about 3.5 um in Metal2 between
grounded Metal2 and over grounded Metal1 (2.03 fF in all, 0.14 fF of it to hi and hi_b). Each
part of every unit lies within 20 um of a tie: a substrate tie strip runs between the 10:1
mirror's two output units and a well tie strip across the middle of the turnaround, and the
sides of the 1 nA array's ring are 39.4 um apart, so no part of the 28 um gates between them is
more than 19.7 um from one side.

![Layout of the calibration current generator](doc/calgen.png)

The column load (`layout/colload.tcl`) has one row of ten units of the pixel sink's geometry
(2 um / 4 um) with a dummy at each end, the bias diode in the middle of its group, and the pMOS
1:3 mirror interdigitated in a row above. The two decoupling capacitors are 2 by 2 arrays of
20 um MIM units beside the mirrors, with their bottom plates on vss.

![Layout of the column load](doc/colload.png)

The sample-and-hold (`layout/sample_hold.tcl`) places the switch beside its dummy, with sh and
sh_b brought in on Metal1 below the devices and the hold node leaving from the top to the 1 pF
capacitor (0.05 fF to sh and 0.12 fF to sh_b in the extraction).

![Layout of the sample-and-hold](doc/sample_hold.png)

The buffer's amplifier (`layout/miller_amp.tcl`) has its input pair as a cross-coupled quad
(ABBA over BAAB, a dummy at each row end), the mirror interdigitated ABBA with its second stage
at the same finger geometry, and the tail, bias and load current sources in one row at one pitch.
The Miller and bias filter capacitors are 2 by 2 arrays of 25 um MIM units, with the bottom
plates on out and on vdd. The nulling rppd carries the EXTBlock layer that Magic leaves out.

![Layout of the buffer's Miller amplifier](doc/miller_amp.png)

## Repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, with the slice, the single column and the four-slice array |
| `layout/` | the Magic scripts of the drawn blocks and of their extraction |
| `rtl/` | the sequencer |
| `model/` | the real-number models of the column and of the array, with the reference pixel, their parameter-file reader and testbenches |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints and script |
| `tb/` | ngspice benches, the photodiode model, the co-simulation wrapper and the logic bench |
| `mullion/` | the correction code that you run on the strobes: calibration, strobes, drift and the cross correction |
| `mullion_bench/` | the benches' measurement code, the model's parameters and bench, the flow's reports, the extraction's merge and the latch-up tie check |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, datasheet plots |
| `scripts/` | `make typical`, `make plots`, the results and datasheet tables, and the drift walk with iref moved (`iref_drift.sh`, run by hand) |

CI time: the last clean-clone `.ci/run`, of revision d575c58, run under `time` with a copy of
the shared folder and its lock beside the clone, on 8 cores with an empty HOME and nothing else
running, with signoff on one job as in `make test`, took 6,544 s of wall time and 6,622 s of CPU
(6,545 s user and 77 s system), inside the 7,200 s that CI checks and inside its two hours, but
past the 6,000 s that the project keeps to, with SIGNOFF PASS on every configuration. Counting
each run from the end of the one before it, the run spent 1,429 s in `sweep` (36 runs), 900 s in
`calrow` (3), 891 s in `scan` (6), 739 s in `xpass` (1), 580 s in `column` (1), 494 s in `xcal`
(30), 473 s in `model` (9) and 256 s in the flow, and 290 s and 125 s of wall time in the planted
faults and the unit tests. The clean-clone run of 56d21bd after it (documents only) took 6,390 s
of wall time and 6,448 s of CPU, exit 0, with SIGNOFF PASS everywhere. On two jobs, the clean-clone run of b510d48 took 6,766 s of CPU, but
that of bacfcef 95 minutes before it 8,146 s and CI's own run of b510d48 8,027 s, both past the
gate. Two runs side by side cost each other a tenth to a fifth more CPU, which the gate counts,
so `make test` runs one, and its wall time is then about its CPU time. The machine's speed at
the time still decides much of the figure (in this run `xcal` took 494 s and `xpass` 739 s,
against 409 s and 648 s on two jobs in the run of b510d48), so the CI time stays on
`signoff/pending` (`ci_time`). The latch-up check and its tests cost about 5 s, paid for by the
scan's shorter static holds. `xpass` was priced at tt before it joined CI at 576 s. The run of
af5c42a, with the array's model inside the `model` bench, took 7,854 s, which is why that model
runs with `make array` (see `signoff/pending`). Each cut, with what it moved and what was tried
and not kept, is in `doc/design_notes.md`.
