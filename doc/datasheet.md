# Mullion-Log datasheet

Mullion-Log is one column of a logarithmic image sensor in IHP SG13G2. Sixteen weak-inversion
pixels convert photocurrent to a voltage that falls by about 51 mV for every decade of light at
27 C. At reset release the column's own start-up sequencer injects two known currents from an
on-chip generator into every pixel, and the correction code fits each pixel's offset and gain, so
four decades of photocurrent come out with a residual fixed pattern noise (FPN) well under 1 %.
Two reference rows, read in every frame, let the correction follow the die's temperature and
supply after calibration.

## Features

- Sixteen logarithmic pixels with a 10 um pitch, 100 pA to 1 uA after calibration
- Two-point electronic calibration at 100 nA and 1 nA, 32 held samples at each, all sixteen rows
  and the reference baseline in 1.80 ms
- Drift tracking: two reference rows in every 18-slot frame hold the calibrated current within
  3.8 % after 20 K and 100 mV of drift, with mismatch
- Sample-and-hold on a 1 pF MIM capacitor and a unity-gain Miller buffer into 1 pF
- One 3.3 V analog supply, sg13_hv devices throughout, level shifters from the 1.2 V logic
- SystemVerilog sequencer, placed and routed through the PDK's stock OpenROAD flow
- Python correction code, and a real-number SystemVerilog model of the whole column set from
  the transistor-level simulations at each corner

## Block diagram

```
 light --> pd0..pd15 --> pixel_column --col--> sample_hold --held--> buffer --> out
                           ^     ^  ^                ^
              calline -----+     |  | sel, cal, park | sh
 iref --> calgen (100 nA, 1 nA)  |  +--- drivers <---+--- sequencer (4 MHz) --> strobe, row, cal_done
 ibias --> colload --vbn---------+        (37 level shifters)
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V +-10 % | analog supply and ground |
| vddd | supply | 1.2 V | logic supply of the sequencer and the level shifters' inputs |
| pd0 to pd15 | analog | 1.9 to 2.9 V | photodiode cathode of each pixel |
| iref | current in | 1 uA | generator reference, sourced into the pin |
| ibias | current in | 1 uA | column bias reference, sourced into the pin |
| out | analog out | 0.9 to 2.0 V | buffer output, up to 1 pF |
| clk | logic in | 1.2 V | 4 MHz sequencer clock |
| rst_n | logic in | 1.2 V | asynchronous assert, released synchronously |
| read | logic in | 1.2 V | scan the rows while high, from the clk domain |
| strobe | logic out | 1.2 V | the held sample is valid |
| row | logic out | 1.2 V, 5 bits | row of the sample that strobe marks, 16 and 17 for the reference rows |
| cal_done | logic out | 1.2 V | all sixteen rows are calibrated and the reference baseline is read |

The column's logic inputs (`sel_in`, `cal_in`, `hi_in`, `sh_in`, `park_in`, `ref_sel_in` and
their complements) are driven by the sequencer and are listed in the README.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Analog supply vdd | 2.97 | 3.3 | 3.63 | V |
| Logic supply vddd | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| Generator reference into iref | | 1 | | uA |
| Column bias reference into ibias | | 1 | | uA |
| Photocurrent, calibrated range | 0.1 | | 1000 | nA |
| Output load | | 1 | | pF |
| Clock | | 4 | | MHz |
| Reset release after the supply is up | 100 | | | us |

## Electrical characteristics

Each figure is the least, typical (tt) and greatest of the `signoff run signoff/mullion.toml`
of the CI run named in the README, over the corners tt (3.3 V, 27 C), ss_cold (2.97 V, 0 C) and
ff_hot (3.63 V, 70 C), and over the fixed-seed mismatch samples where the row has them (where tt
has only samples, typical is their median). The Simulated column says whether the figure comes
from the extractions of the drawn blocks (with the level shifters as schematics), from
schematics alone, from the real-number model, from the RTL or from the routed sequencer.

<!-- characteristics: written by scripts/datasheet_table.py from build/signoff/mullion/spec/values.csv -->

| Parameter | Row | Min | Typ | Max | Limit | Unit | Simulated |
|---|---|---|---|---|---|---|---|
| residual FPN after calibration, worst decade from 100 pA to 1 uA, noiseless, with mismatch | fpn | 0.003978 | 0.005832 | 0.01014 | <= 1.5 | % | extracted |
| FPN before calibration, printed only | fpn_uncalibrated | 10.19 | 13.34 | 20.57 | printed only | % | extracted |
| logarithmic slope at the buffer output, smallest of the sixteen pixels | slope | 46.12 | 51.12 | 58.64 | >= 40 | mV/decade | extracted |
| calibrated against injected photocurrent, worst pixel and decade from 100 pA to 1 uA | accuracy | 0.6183 | 0.7145 | 0.8502 | <= 10 | % | extracted |
| logarithmic law held down to 10 pA at 70 C: calibrated current error at 10 pA | law_10pA | 6.945 | 7.634 | 8.093 | <= 10 | % | extracted |
| buffer output error 1 us after row select, worst of both step directions | settling | 0.169 | 0.194 | 0.203 | <= 1 | mV | extracted |
| buffer loop phase margin into 1 pF | phase_margin | 77.2 | 84.72 | 91.02 | >= 55 | deg | extracted |
| buffer output noise at 1 nA, .noise from 1 kHz to the buffer bandwidth, without the shot noise of the photocurrent itself (an estimate for a clocked circuit) | noise | 141.5 | 147.2 | 154 | <= 500 | uV rms | extracted |
| sample-and-hold strobes at each calibration current of one row, fewest of the two | calrow_strobes | 32 | 32 | 32 | = 32 |  | extracted |
| slope between the strobe averages at 1 nA and 100 nA | calrow_slope | 46.11 | 51.1 | 58.67 | >= 40 | mV/decade | extracted |
| change between the first and last eight strobes of a calibration point | calrow_settled | 0.003111 | 0.00586 | 0.01173 | <= 0.1 | mV | extracted |
| one row's calibration sequence from reset release, a sixteenth of 2 ms | calrow_time | 106.6 | 106.6 | 106.6 | <= 125 | us | extracted |
| power | power | 0.3813 | 0.3813 | 0.3813 | <= 0.7 | mW | extracted |
| row 0 calibrated by the sequencer, then all sixteen rows scanned at four decades of photocurrent | column_function | 0.5357 | 0.5357 | 0.5357 | <= 10 | % | extracted |
| residual FPN after calibration on the model, worst decade and worst of 200 fixed-seed noise draws | fpn_model | 0.7589 | 0.7699 | 0.7763 | <= 2 | % | model |
| all sixteen rows calibrated, from reset release to cal_done, on the model | calibration_time | 1.801 | 1.801 | 1.801 | <= 2 | ms | model |
| model against transistors, column output over the sixteen-row sweep | model_agreement | 0.03506 | 0.0363 | 0.05431 | <= 2 | mV | model |
| logic_bench | logic_bench | 0 | 0 | 0 | <= 0 |  | RTL |
| logic_reset | logic_reset | 0 | 0 | 0 | <= 0 |  | RTL |
| flow_violations | flow_violations | 0 | 0 | 0 | <= 0 |  | routed sequencer |
| flow_setup | flow_setup | 195.5 | 195.5 | 195.5 | >= 0 | ns | routed sequencer |
| flow_hold | flow_hold | 0.1107 | 0.1107 | 0.1107 | >= 0 | ns | routed sequencer |
| 100 nA output against nominal, into a pixel-like load | generator_100n | 4.018e-05 | 0.0002874 | 0.004633 | >= -1 and <= 1 | % | extracted |
| 1 nA output against nominal, into a pixel-like load | generator_1n | -0.09571 | 0.03277 | 0.2385 | >= -1 and <= 1 | % | extracted |
| error that the generator's mirror mismatch puts on a calibrated 100 pA (1.5 e1 - 0.5 e100), its share of the accuracy budget | generator_mismatch | -2.595 | -0.5866 | 1.322 | >= -5 and <= 5 | % | extracted |
| calibrated against injected photocurrent with mismatch in the pixels and the generator's mirrors | accuracy_mismatch | 0.5435 | 1.205 | 3.768 | <= 10 | % | extracted |
| calibrated against injected photocurrent from 100 pA to 1 uA after the die moved 20 K and vdd 100 mV from the calibration's, each pixel's fit corrected with the reference rows | drift_accuracy | 0.6412 | 1.549 | 3.757 | <= 10 | % | extracted |
| the same without the reference rows, printed only, to show what drift_accuracy guards | drift_uncorrected | 99.13 | 99.18 | 7032 | printed only | % | extracted |
| FPN of the corrected currents after the move, the pixels' spread of temperature and supply coefficient that the reference rows cannot see, printed only | drift_spread | 0.08625 | 0.148 | 0.2443 | printed only | % | extracted |
| each baseline strobe of the two reference rows against the same row read in a frame 100 us later, worst of both rows | reference_settled | 0.01067 | 0.01181 | 0.02975 | <= 0.1 | mV | extracted |
| baseline strobes of each reference row in the reference phase, fewest of the two | reference_strobes | 32 | 32 | 32 | = 32 |  | extracted |
| standard deviation of a reference row's baseline strobes without noise, worse row, printed only | reference_scatter | 0.001757 | 0.001941 | 0.005304 | printed only | mV | extracted |
| worst corrected error of any row in the frames after a 3 mV step of vdd, four frames averaged, printed only | supply_step | 7.319 | 7.319 | 7.319 | printed only | % | extracted |
| readout scan at the sequencer's timing against each row held statically, worst row and frame of a uniform 100 pA scene (scene 0) and of rows alternating 100 pA and 1 uA (scene 1) | scan_coupling | 0.2496 | 0.2804 | 0.2861 | <= 1 | % | extracted |
| slowest level shifter from 1.2 V logic to its 3.3 V line | level_shift_delay | 1.123 | 1.254 | 1.532 | <= 20 | ns | schematic |
| variance of a 32-strobe mean on the model against the one from the .noise spectrum | model_noise | 3.487 | 3.678 | 3.776 | >= -10 and <= 10 | % | model |
| noiseless model FPN against the extracted sweep's at each decade, in points of % | model_reproduces_sweep | 1.422e-06 | 2.549e-06 | 5.852e-06 | <= 0.01 | % | model |
| residual FPN after calibration on the model at tt, worst decade and worst of 200 fixed-seed noise draws | fpn_model_tt | 0.7699 | 0.7701 | 0.7704 | <= 2 | % | model |
| each slice's generator current after the cross correction against its current into its own row-0 pixel, both against the array's mean, worst slice and current | cross_error | 0.0003315 | 0.001946 | 0.006585 | <= 0.3 | % | extracted |
| the same without the cross correction, printed only | cross_spread | 0.6924 | 1.842 | 2.456 | printed only | % | extracted |
| the corrections of one pass against the slices' current ratios after the die moved 20 K and vdd 100 mV, printed only | cross_drift | 0.02372 | 0.09905 | 0.126 | printed only | % | extracted |
| strobes of each slice's turn at each current, the same for every turn | cross_strobes | 32 |  | 32 | = 32 |  | extracted |
| each turn's last sixteen strobes against its first sixteen, worst slice and current | cross_settled | 0.0007219 |  | 0.0007219 | <= 0.02 | mV | extracted |
| each slice's 1 nA reference row in the frame after the pass against its baseline, worst slice | cross_return | 0.05562 |  | 0.05562 | <= 0.1 | mV | extracted |
| the same for the 100 nA reference row, printed only | cross_return_ref100 | 0.00105 |  | 0.00105 | printed only | mV | extracted |
| the generators' spread against the array's mean that the pass finds, without mismatch, printed only | pass_spread | 0.002271 |  | 0.002271 | printed only | % | extracted |

<!-- end of characteristics -->

## Transfer

The output falls with photocurrent. Each pixel follows V = a + b·ln(I) with b near −22 mV per
e-fold at 27 C, so the slope is 51 mV per decade at tt, 46 mV at ss_cold and 58 mV at ff_hot.
The pixel load runs in deep weak inversion (W/L 280), so the two-point fit at 1 nA and 100 nA
leaves about 1 % of error at 1 uA and less in between. Below 100 pA the dark current (30 fA at
27 C, doubling every 10 K) and junction leakage start to show, and at 10 pA and 70 C the error is
about 8 %. Mismatch moves each pixel's offset by tens of millivolts, which is an FPN of about
17 % before calibration and under 0.2 % after it.

![Transfer of the sixteen rows with mismatch, before and after calibration](transfer.png)

## Calibration

After reset release the sequencer selects each row in turn and closes its calibration switch.
The generator steers 100 nA onto calline for a wait of 32 clocks and 32 strobes of 2 clocks,
then 1 nA for a wait of 200 clocks and 32 strobes of 4 clocks. A row takes 424 clocks (106 us).
After the last row the reference phase reads the baseline of the two reference rows (see Drift
tracking below), and cal_done rises 7204 clocks (1.80 ms) after reset release. The output that
is not on calline always flows, the 100 nA into a replica pixel and the 1 nA into the 1 nA
reference row, so both mirrors run at all times. The 1 nA comes from a 100 nA diode of
twenty parallel units and an output stack of five units in series. Its mismatch is the largest
error that calibration cannot remove, because it is common to the sixteen pixels of a column:
with ten fixed-seed samples it moves a calibrated 100 pA by up to about 2.6 %.

| Step | Clocks | Time at 4 MHz |
|---|---|---|
| 100 nA settle | 32 | 8 us |
| 100 nA strobes, one each 2 clocks | 64 | 16 us |
| 1 nA settle | 200 | 50 us |
| 1 nA strobes, one each 4 clocks | 128 | 32 us |
| one row | 424 | 106 us |
| reference phase: wait, then 32 pairs of reference slots | 160 + 256 + 1 | 104 us |
| sixteen rows and the reference phase, reset release to cal_done | 7204 | 1.80 ms |

Each calibration point is the mean of its 32 held samples. The 1 nA point is settled to a few
microvolts by the time its strobes start. The pixel's own noise at 1 nA is correlated over about
3 us, so the 1 nA strobes are spread over 32 us. The residual FPN with noise comes from the
real-number model, which is set at each corner and mismatch sample from the sweep and the
`.noise` runs of the extracted core, and calibrates all sixteen rows with the project's own
sequencer 200 times with fixed-seed noise. The worst draw is about 0.78 % at 100 pA, and the
model without noise reproduces the sweep's FPN within 1e-5 points of a percent.

![Residual FPN at each decade, extracted and on the model](fpn.png)

![Held output at each strobe of row 0](calrow.png)

## Readout

While `read` is high after cal_done, the rows are scanned in order, one every 4 clocks (1 us),
and each frame ends with the 100 nA and the 1 nA reference row, 18 slots (18 us) in all. The
`row` output names the reference rows 16 and 17.
A row's held sample is taken 750 ns after select, and the row stays selected through the hold
clock, so the column cannot move while the switch opens. The strobe and the row number come one
clock after the hold. Every pixel's follower runs at its 3 uA read current all the time, so
selecting a row draws no charge from its pd, and a row deselected for 15 us reads within 0.1 mV
of its settled value. The slowest case is a dim row read after a dark one, because the column
then slews down on the new row's sink alone while the follower is off. On the extracted column a
3 nA or 5 nA row read after a dark row holds within 0.21 mV of its settled value 1 us after
select, at every corner.

The drawn core keeps the row lines and col off every pd (see Layout below). In a scan
of three frames at the sequencer's timing, a 100 pA row reads within 0.29 % of current of the
same row held statically, both in a uniform scene and with rows alternating 100 pA and 1 uA.

The buffer is a two-stage Miller op-amp in unity gain with a phase margin of 77 to 91 degrees
into 1 pF, on the drawn amplifier and column load. The readout noise at 1 nA and 70 C,
estimated from `.noise` from 1 kHz to the buffer's bandwidth while the sample-and-hold tracks,
is about 150 uV rms, without the shot noise of the photocurrent itself, which the bench
photodiode does not carry. ngspice has no periodic noise analysis, so the noise folded by the
hold is not in that figure either.

![Buffer loop gain and phase into 1 pF](loop.png)

## Drift tracking

Calibration runs once, at reset release. Afterwards every pixel's output moves with the die's
temperature (about +1.1 to +1.6 mV/K at the column) and with vdd (about 0.75 V/V), by nearly the
same amount in all sixteen pixels. Without correction a calibrated current leaves the ±10 %
accuracy after about 1.5 K of warming or 3 mV of supply change. Two reference rows correct this
in every frame.

Each reference row is a pixel without a photodiode, drawn at the foot of the core at the pixel
pitch. The 100 nA reference row takes calline through its park switch whenever no row
calibrates, and the 1 nA reference row takes the generator's 1 nA output on its own line
whenever `hi` is high. Both are read through the same select, column, hold and buffer as the
pixels, in the last two slots of every frame. After the last calibrated row the reference phase
waits 160 clocks (40 us), because the 1 nA reference row gets no current during each 1 nA point
and takes about 40 us to recover. It then reads the two rows in 32 pairs of readout slots, so
each baseline sample is held 750 ns after select, after the same preceding row, exactly as in a
frame. This matters because selecting the 1 nA reference row kicks its node, which has no
photodiode capacitance and recovers with a time constant of about 3 us.

The correction code (`mullion.drift`) takes the baseline of each reference row as the mean of
its 32 samples and the running reference as the mean of the last N frames' reads. The changes
d100 and d1 of the two rows since the baseline are added to each pixel's 100 nA and 1 nA
calibration points, and the pixel's fit is redone from the moved points:

b' = b + (d100 − d1) / ln(100), a' = a + d100 − (b' − b)·ln(100 nA)

A read that is missing, given twice or not a number, and a pair whose 100 nA read is not below
its 1 nA read (swapped rows), are refused.

The figures below come from the sweep, which calibrates at the corner's own temperature and
supply, reads the reference rows, and then moves the die 20 K and vdd 100 mV toward the other
end of their ranges (tt to 47 C and 3.4 V, ss_cold to 20 C and 3.07 V, ff_hot to 50 C and
3.53 V) before it reads every pixel and both reference rows again, with ten fixed-seed mismatch
samples at each corner.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| calibrated error after the move, with the reference rows, worst of the samples | 3.42 | 3.76 | 2.86 | % |
| the same without the reference rows, worst of the samples | 99.2 | 99.5 | 7032 | % |
| FPN after the move, with the reference rows, worst of the samples | 0.20 | 0.24 | 0.16 | % |

These are the figures of the CI run named in the README. Most of the corrected error is the
calibration's own error with mismatch, which reaches 3.8 % before the move (`accuracy_mismatch`).
The FPN after the move is the pixels' spread of temperature and supply coefficient, which the
reference rows cannot see. The plot is the nominal sweep at tt of `make typical`.

![Calibrated error after the move, without and with the reference rows](drift.png)

### Frames averaged

Each reference read carries the noise of one held sample, about 0.21 mV rms at tt on the
real-number model. Extrapolated to 100 pA or 1 uA it moves the corrected current by 1.58 times
that, divided by the pixel's 22 mV per e-fold, in the same way for every pixel of a frame.
Averaging N frames lowers that noise by √N, while a change of supply takes up to N frames to
come through. The reference rows follow vdd within nanoseconds, and a 100 pA pixel follows with
a time constant of about 30 us.

The running reference needs N frames, so the first N − 1 frames after cal_done have no
corrected current, and the correction code refuses them with an error. N = 4 is the setting
that the benches use. The `column` bench reads eight frames after cal_done
at tt with rows lit from 100 pA to 1 uA, and vdd steps up by 3 mV before frame 4. The table gives
the worst corrected error of the sixteen rows in each frame, from the CI run named in the README.
The rows for N = 1 and 2 come from
the records of the same run, read again with the other frame count.

| Frames averaged N | Correction noise, rms | Frame 3 (before) | 4 (step) | 5 | 6 | 7 |
|---|---|---|---|---|---|---|
| 1 | 1.5 % | +0.56 % | +4.7 % | +2.4 % | +1.2 % | +0.55 % |
| 2 | 1.1 % | +0.56 % | −4.9 % | +2.4 % | +1.2 % | +0.55 % |
| 4 | 0.75 % | +0.56 % | −7.3 % | −5.1 % | −2.7 % | +0.55 % |
| calibration alone | | +0.54 % | −9.6 % | −9.7 % | −9.7 % | −9.8 % |

Whatever the frame count up to 4, the column is back to its error before the step three frames
after it. The noise column is worked out from the model's noise of one held sample, not
simulated.

### Reference current

With drift tracking every calibrated current is referred to the generator, and so to the
current into `iref`. A change of iref between calibration and readout moves every calibrated
current by the inverse fraction. The sweep was run with iref 5 % higher and 5 % lower after the
move, at every corner without mismatch, outside CI (`scripts/iref_drift.sh 0.05` and
`scripts/iref_drift.sh -0.05`):

| iref after calibration | tt | ss_cold | ff_hot |
|---|---|---|---|
| unchanged | 0.72 % | 0.62 % | 0.82 % |
| 5 % higher | 4.84 % | 4.88 % | 4.93 % |
| 5 % lower | 6.03 % | 5.91 % | 6.14 % |

Each percent of iref moves the error by about 1.06 %. Added to the worst mismatch sample's
3.8 % after the move, a 5 % change reaches about 9.1 %, less than a point inside ±10 %, and a
4 % change stays within it with room, so iref must stay within ±4 % of its value at calibration. Either hold it to that, or release reset again to
recalibrate after it moves.

## Array of four slices

Several columns are built as an array of slices (`cells/array.sp`). A slice (`cells/slice.sp`)
is the column without its level shifters: the core, the generator, the column load, the
sample-and-hold and the buffer, with its own `out`. The single column (`cells/column.sp`) is one
slice with its drivers. In the array the row lines `sel`, `cal`, `ref_sel` and `sh` come from one
set of level shifters and load all four slices, while `hi`, `park` and the cross select `xsel`
have level shifters of their own in every slice. The bias distribution (`cells/biasdist.sp`)
copies one 1 uA `iref_a` and one 1 uA `ibias_a` into every slice through cascoded pMOS mirrors of
10 um / 4 um units.

```
  iref_a, ibias_a (1 uA each, drawn from the pins)
        |
   +----v-----+  iref[k], ibias[k]  +---------+ +---------+ +---------+ +---------+
   | biasdist |-------------------->| slice 0 | | slice 1 | | slice 2 | | slice 3 |--> out0..out3
   +----------+                     +-+-----+-+ +----+----+ +----+----+ +----+----+
                            col0, vbn0 |     | xsel0  | xsel1     | xsel2     | xsel3
        +--------+            +--------+     +--------+-----------+-----------+----- xbus
        | xref   |<-----------+ (read through slice 0's hold and buffer)
        | pixel  |<----------------------------------------------------------------+
        +--------+     (its node, through its own calibration switch, always on)
   row drivers (sel, cal, ref_sel, sh) shared by the four slices; hi[k], park[k], xsel[k] a slice each
```

Each slice calibrates its pixels against its own generator. The generator's mismatch moves all
sixteen calibrated currents of a slice together, so an image of several slices shows vertical
stripes, 0.7 to 2.5 % between slices in the `xcal` bench with mismatch. The cross correction
measures every generator through one reference pixel, `xref`, a pixel without a photodiode whose
calibration switch is always on from the shared line `xbus`. Its select `xref_sel` puts it on
slice 0's column, and its follower sink sits on slice 0's `vbn`.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss, vddd | supply | 3.3 V, 0 V, 1.2 V | as for one column |
| pdK_0 to pdK_15 | analog | 1.9 to 2.9 V | photodiode cathodes of slice K |
| iref_a | current out | 1 uA | generator reference of the array, drawn from the pin |
| ibias_a | current out | 1 uA | column bias reference of the array, drawn from the pin |
| out0 to out3 | analog out | 0.9 to 2.0 V | each slice's buffer output, up to 1 pF |
| sel_in, cal_in, ref_sel_in, sh_in and complements | logic in | 1.2 V | row lines shared by the four slices |
| hi_inK, park_inK and complements | logic in | 1.2 V | steering and park of slice K |
| xsel_inK, xsel_inbK | logic in | 1.2 V | cross select of slice K, connects its calline to xbus |
| xref_sel_in, xref_sel_inb | logic in | 1.2 V | puts the reference pixel on slice 0's column |

### Cross correction

The cross pass gives every slice a turn on `xref`. During slice k's turn every calibration switch
is open, `park[k]` is low, `xsel[k]` is high and `xref_sel` is high, so all of the slice's
generator current flows through `xbus` into the reference pixel, which is read at `out0` with the
generator at 100 nA (`hi[k]` high) and then at 1 nA (`hi[k]` low). The other slices keep `park`
and `hi` high. For each slice the correction code takes the means y100[k] and y1[k] of its reads
at the two currents and works out

b_r = mean(y100 − y1) / ln(100)

i100[k] = 100 nA · exp((y100[k] − mean y100) / b_r), i1[k] = 1 nA · exp((y1[k] − mean y1) / b_r)

and every pixel of slice k is then fitted with i100[k] and i1[k] in place of the nominal
currents (`mullion.cross_correct` and `mullion.fit_slices`). This is the correction of the
reference thesis (chapter 4, equation 4.6) written in terms of current, with the geometric mean
of the array's generators as the standard. With one slice it is the identity. A read that is
missing, given twice, out of the array's range or not a number is refused, and so is a slice
whose 100 nA read is not below its 1 nA read (swapped currents).

Leakage onto calline is the same in a slice's turn and in its own calibration, so it cancels.
A change of vdd or temperature during the pass moves the slices read later: 0.1 mV of vdd or
15 mK across the pass is worth about 0.3 %, so keep both still while it runs. The sequencer runs
the pass on request (see Cross pass below); the `xcal` bench drives the lines itself.

The `xcal` bench holds the bias distribution, the four generators with their level shifters,
each slice's park row, 1 nA reference row and row-0 pixel at dark behind a meter, `xbus`, `xref`
and slice 0's readout. In one DC walk it reads `xref` at `out0` in every slice's turn and then
closes row 0's calibration switch in all four slices at once, as calibration does, and reads the
current that each generator gives its own pixel. Each figure is referred to the array's mean.

The figures of the CI run named in the README, the worst of ten mismatch samples at each corner:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| `cross_error`: each slice's generator after the cross correction against its own pixel's current | 0.0053 % | 0.0066 % | 0.0062 % | 0.3 % |
| `cross_spread`: the same without the correction | 2.34 % | 2.46 % | 2.14 % | printed |
| `cross_drift`: one pass's corrections after the die moved 20 K and vdd 100 mV | 0.114 % | 0.126 % | 0.108 % | printed |

Without noise the correction recovers each slice's generator to 0.0066 % against a spread of up
to 2.5 %. A pass keeps its correction to 0.13 % after the die has moved 20 K and 100 mV, so the
pass need not run again for drifts of that size.

### Cross pass

The sequencer of an array is built with `COLUMNS` set to its slices (`rtl/sequencer.sv`,
`COLUMNS = 4` here); with `COLUMNS = 1` it is the column's sequencer, with no pass. Calibration
is unchanged in the array: every slice calibrates its sixteen rows and reads its reference
baseline in parallel, with every `hi[k]` driven together, and `cal_done` rises after 7204
clocks (1.80 ms) as in one column. The cross pass is a mode of its own, run on request.

| Pin | Direction | Level | Function |
|---|---|---|---|
| cross_request | logic in | 1.2 V | a rising edge, from the clk domain, requests one cross pass |
| cross_done | logic out | 1.2 V | low from reset and from the clock after a request, high once a pass has ended |
| column | logic out | 1.2 V, 4 bits | the slice whose generator a pass strobe measured |
| row | logic out | 1.2 V, 5 bits | as for one column, and 18 for a strobe of the reference pixel |
| hi[k], park[k] | logic out | 1.2 V | a line a slice, to hi_inK and park_inK through their level shifters |
| xsel[k], xsel_b[k] | logic out | 1.2 V | cross select of slice K, to xsel_inK and xsel_inbK |
| xref_sel, xref_sel_b | logic out | 1.2 V | puts the reference pixel on slice 0's column |

A pass gives each slice in turn 424 clocks, shaped like a row's calibration on the reference
pixel: every `cal` off, `xref_sel` high, `park[k]` low and `xsel[k]` high, then 100 nA
(`hi[k]` high) with a wait of 32 clocks and 32 strobes 2 clocks apart, then 1 nA (`hi[k]` low)
with a wait of 200 clocks and 32 strobes 4 clocks apart. Every strobe of the pass carries row 18
and the slice's number on `column`. The other slices keep `park` and `hi` high, so their
reference rows are held as in calibration. Starting each turn at 100 nA empties the reference
pixel of whatever the last turn left within half a microsecond, so every slice's 1 nA point
starts from its own 100 nA level, as a pixel's does. After the last turn the sequencer waits
160 clocks for the slices' reference rows to recover, raises `cross_done` and resumes frames
from row 0 while `read` is high.

| Slices | Turns | Wait | Pass | At 4 MHz |
|---|---|---|---|---|
| 4 | 4 × 424 clocks | 160 clocks | 1,856 clocks | 464 us |
| 16 | 16 × 424 clocks | 160 clocks | 6,944 clocks | 1.74 ms |

The pass keeps the 32 strobes a point of calibration. Each reference pixel read then carries
about 80 uV of noise at 1 nA, common to a slice's sixteen pixels and about 0.6 % at 100 pA; the
array's FPN with that noise was estimated at 1.0 to 1.1 % over four slices, within the 1.2 %
aimed at, where one column reaches 0.78 %, and the array's model gives 1.04 to 1.06 % (see
below). Four times the strobes would halve that slice term.

The request:
- A rising edge of `cross_request` is one request; holding it high asks for nothing more.
- Requested while frames are read, the pass starts once the frame's last slot has been read, so
  no frame is cut short. Requested while idle, it starts on the next clock.
- Requested before `cal_done`, the request is kept and the pass starts one clock after the
  reference phase, before any frame. `cross_done` stays low until it ends.
- Requested while a pass runs, it is served by that pass: no second pass follows.
- Held high through reset, it counts as a request at reset release, and the pass follows
  calibration.
- With `COLUMNS = 1` a request does nothing and `cross_done` stays low.

Frames read before the first pass carry the uncorrected spread between slices (0.7 to 2.5 % in
the `xcal` bench with mismatch), because the correction code has no pass reads to correct them
with. Request the pass right after `cal_done`, and again when the die has moved far: the
slices' spread changes by about 0.2 % over 20 K. Keep vdd and the temperature still while it
runs.

The sequencer's self-checking bench and its reset test run at `COLUMNS = 1` and at
`COLUMNS = 4` (`tb/logic/run.sh`): the pass's lines clock by clock, every request above and the
frames after the pass. The flow places and routes the sequencer with `COLUMNS = 4`.

The `xpass` bench runs the pass on transistors with the sequencer in co-simulation
(`COLUMNS = 4`, `CAL_ROWS = 0`, so it calibrates no pixel row): the bias distribution, the four
generators with their drivers and cross switches, each slice's park row, reference rows and
row-0 pixel at dark, the reference pixel and slice 0's hold and buffer, from the supply ramp
through reset, `cal_done`, the request, the pass and one frame. Its rows: `cross_strobes`, the
strobes of each slice at each current (32), `cross_settled`, each turn's last sixteen strobes
against its first sixteen at each current (at most 0.02 mV), and `cross_return`, each slice's
1 nA reference row in the frame after the pass against its baseline (at most 0.1 mV). The
100 nA row's return and the spread of the generators that the pass finds are printed beside
them. CI runs it at ff_hot, where n·Ut and the leakage onto calline and into the reference
pixel are largest, so the 1 nA point settles slowest.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cross_strobes | 32 | 32 | 32 | 32 |
| cross_settled, worst turn and current | <= 0.02 mV | 0.00071 mV | 0.00063 mV | 0.00073 mV |
| cross_return, 1 nA reference row after the pass | <= 0.1 mV | 0.042 mV | 0.037 mV | 0.056 mV |
| 100 nA reference row after the pass | printed | 0.00005 mV | 0.00023 mV | 0.00019 mV |
| pass_spread, generators against the array's mean | printed | 0.0023 % | 0.0014 % | 0.0011 % |

The ff_hot column comes from the CI run named in the README; tt and ss_cold were run once
outside CI on the same sources (`signoff sim signoff/mullion.toml xpass --corner tt`, and
`ss_cold`), each in about 670 s of CPU beside `make typical`. Without mismatch the four generators agree within
0.003 %, so the pass's figures here show its settling, not a spread. Each slice's 1 nA reference row,
starved while its slice's 1 nA flows into the reference pixel, is back within 0.06 mV of its
baseline in the first frame after the 160-clock wait.

### Drift tracking in the array

Each slice reads its own two reference rows in every frame through its own hold and buffer, and
each read carries about 0.21 mV of noise. Applied slice by slice, as for one column, that noise
is independent between slices and would draw stripes of about 0.75 % rms that change every few
frames. The array's correction (`mullion.drift.array_running`) therefore has two parts: the
die's common change, the mean over all slices of each read's change against its own slice's
baseline, averaged over the last N frames, and each slice's own departure from that common
change, averaged over the last M frames, M set by the caller in the hundreds. The departure
moves only with temperature, as the slices' coefficients differ, so a long average costs
nothing. With one slice it is the column's correction. The first corrected currents come after
max(N, M) frames; a frame of eighteen slots takes 18 us, so M = 256 is 4.6 ms of frames.

### The array on the model

The real-number model of the array (`model/array_model_tb.sv`) runs the sequencer with
`COLUMNS` set to four or sixteen, one column model a slice and the shared reference pixel
(`model/xref_model.sv`). The reference pixel's node follows the same node equation as a pixel's,
its current is the sum of what the turning slice's generator puts on `xbus`, and slice 0 reads it
as row 18. The `array_model` bench of `scripts/array.toml` (`make array`, outside CI) sets it
at each corner and mismatch sample after the column model's own bench:
- Every slice takes the column model's sixteen pixels, fitted to the extracted sweep. Their
  residual after calibration without noise is 0.004 %, far below what noise leaves.
- Each slice's generator is one generator of the `xcal` deck, run on the same corner's netlist
  at the sample's own mismatch seed. Sixteen slices take the four generators of the `xcal`
  deck at the sample's seed and at the three seeds after it, so each group of four shares a
  draw of the bias distribution, as a four-slice array does.
- Each slice draws its own noise, from its own fixed seed, on every calibration and reference
  strobe, and slice 0 draws it on every read of the reference pixel, all from the `.noise`
  estimates of the calibration points.
- The reference pixel's law is fitted to its eight reads in the `xcal` deck against the
  currents that each generator gives its own row 0.

The model calibrates every slice, runs the pass on a request one clock after `cal_done`, reads
a frame of each uniform scene from 100 pA to 1 uA, and then 256 frames of a uniform scene at
100 pA. The correction code calibrates each slice with its own strobe means, corrects the
generators from the pass (`mullion.cross_correct`) and the drift from the 256 frames
(`mullion.drift.array_running`, N = 4, M = 256), for each of 200 fixed-seed noise draws.

The figures below come from `signoff sim signoff/mullion.toml model --corner tt` (and
`ss_cold`, `ff_hot`) on revision af5c42a, whose `model` bench then ran the array after the
column, each the worst of three mismatch samples. The same bench now runs with `make array`.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| `array_fpn_model`: FPN over all pixels of four slices, worst decade of the worst of 200 draws | 1.06 % | 1.06 % | 1.04 % | 2 % (aim 1.2 %) |
| the same with sixteen slices | 0.89 % | | | printed |
| the same for four slices without the cross correction | 2.69 % | 2.77 % | 2.52 % | printed |
| each slice's mean error against the array's, worst slice of the worst draw | 1.60 % | 1.60 % | 1.58 % | printed |
| `array_calibration_time`, reset release to cal_done | 1.80 ms | 1.80 ms | 1.80 ms | 2 ms |
| the cross pass, request to cross_done, four slices | 0.46 ms | 0.46 ms | 0.46 ms | printed |
| the same, sixteen slices | 1.74 ms | | | printed |
| `array_stripes`: slices' drift corrections at 100 pA in one frame, rms about their mean | 0.33 % | 0.34 % | 0.33 % | printed |
| the same, corrected slice by slice | 0.74 % | 0.76 % | 0.71 % | printed |
| `array_agreement`: settled pass reads against the transistors' `xcal` reads | 0.001 mV | 0.0006 mV | 0.023 mV | 2 mV |

With the cross correction the four slices come to about 1.06 % of FPN in the worst draw, against
0.78 % for one column, and the typical draw sits near 0.63 %. Without it the generators' own
spread takes the array to 2.5 to 2.8 %. The reference thesis measured a worst-case contrast
threshold of 2.5 % over its whole array after correcting the calibration sources, about 1 %
above a single column, and put the difference down to a correction good to about 1 %
(chapter 4). Here the correction's own error is the noise of the pass's reads: each slice's
mean moves by up to 1.6 % against the array's in the worst of 200 draws, and by 0.45 % rms at
100 pA over the draws of the first tt sample, against 1.75 % rms with the generators taken as
nominal. The stripes left after a pass are that noise, frozen until the next pass, not the
generators' mismatch. Sixteen slices
print a lower worst draw than four, because the FPN of a draw over 256 pixels scatters less
from draw to draw than over 64. The pass of four slices takes 0.46 ms and of sixteen 1.74 ms,
and calibration still ends 1.80 ms after reset release, as in one column.

In single frames the array's drift correction leaves the slices 0.33 % apart at 100 pA, against
0.74 % slice by slice. What remains is the noise of each slice's own baseline, frozen for the
session, and `array_fpn_model` is taken without drift tracking, so with drift tracking on add
it to the spread between slices. The plot shows each slice's mean calibrated error at 100 pA
over the 200 draws of the first tt sample, with its generator taken as nominal and with the
cross correction.

![Each slice's calibrated current at 100 pA before and after the cross correction](array.png)

Four slices draw 1.54 mW at tt (1.37 mW at ss_cold, 1.72 mW at ff_hot) with row 0 of every slice
at its 100 nA point, from one operating point of `cells/array.sp` (`make array`, its first
step).

### The whole array on transistors

`make array` runs the whole array of `cells/array.sp` in one transient at tt (`tb/array_frame.sp`,
`scripts/array.toml`): the four slices with their drivers, level shifters, bias distribution,
readouts and reference pixel, with the sequencer in co-simulation built to calibrate row 0 alone.
Row 0 of every slice is calibrated, the pass runs on a request right after `cal_done`, and the
first frame after it reads row 0 of every slice lit with 100 pA. Each slice's row 0 is then
calibrated with its generator taken as nominal and with the cross correction of the pass.

| Run of revision 94174c6 at tt | Spread of row 0 between slices, cross corrected | The same, generators taken as nominal | Worst slice against 100 pA, corrected | The same, as nominal |
|---|---|---|---|---|
| no mismatch (`make array`) | 0.0087 % | 0.0092 % | 0.30 % | 0.30 % |
| mismatch sample 1 | 0.014 % | 2.59 % | 0.09 % | 3.47 % |
| mismatch sample 2 | 0.010 % | 1.21 % | 1.49 % | 2.30 % |

The mismatch rows come from `signoff sim scripts/array.toml array --corner tt --samples 2`.
Without noise the pass takes row 0's spread between the slices from 1.2 to 2.6 % down to 0.01 %,
as the noiseless array model does (0.004 % over all pixels of four slices). What the correction
leaves against the light is the array's common generator error, which no pass can see and which
calibration puts on every pixel alike. In the same runs each turn of the pass settled within
0.0004 mV and the 1 nA reference rows were back within 0.011 mV of their baseline in the first
frame. Each run took about 35 minutes of one core. With the sense clock as logic
(`tb/sense_clock.sp`) the run with no mismatch took 1,654 s, with a spread of 0.0091 % cross corrected and
0.0092 % as nominal, 0.30 % against 100 pA both ways, each turn settled within 0.00035 mV and the
1 nA reference rows back within 0.018 mV.

## Power

The column draws about 0.38 mW at tt during calibration: 52 uA in the buffer, 3 uA in each of
the eighteen follower sinks (sixteen pixels and two reference rows), the generator's 1.3 uA and
the two 1 uA references. The sequencer co-simulated in ngspice draws nothing from vddd, so its
own power comes from the OpenROAD flow: about 38 uW from vddd at the typical corner (1.2 V, 25 C) with the 4 MHz clock, from the routed
layout with its extracted parasitics and 0.1 transitions per clock on every data net. That
activity is about three times the registers' average during calibration, and most of the power
is the clock tree and the registers' clock pins, so it changes little with activity. Column and
logic together draw about 0.42 mW against the 0.7 mW that the specification allows.

## Layout

Five blocks are drawn in Magic from the PDK's own device generators, one script a block, and
each signs off on its own (`signoff run signoff/BLOCK.toml`) with zero DRC errors, an LVS match
and one row on the block alone. `make latchup` measures every part of each block's N+Activ in
the p-well against the 20 um of LU.b from a substrate tie, which the kit's deck checks only for
some part of each shape: the farthest is 19.68 um, in the generator's 1 nA mirror, and the
others are 6.34 um (pixel_column), 3.63 um (colload), 2.99 um (miller_amp) and 2.73 um
(sample_hold). The level shifters (`levelshift`, 37 of them in `drivers`) are
still schematics.

| Block | Drawn | Size | Area | Matching |
|---|---|---|---|---|
| pixel_column | yes | 44.3 um by 200.2 um | 8,868 um2 | rows at one pitch and orientation, a dummy pixel at each end |
| calgen | yes | 104.9 um by 143.2 um | 15,021 um2 | common-centroid mirror arrays, a dummy row at each end |
| colload | yes | 86.6 um by 60.2 um | 5,213 um2 | one row of sink units with end dummies, pMOS mirror interdigitated |
| sample_hold | yes | 27.0 um by 34.2 um | 923 um2 | switch beside its dummy |
| miller_amp | yes | 133.1 um by 66.1 um | 8,803 um2 | cross-coupled input quad, mirror ABBA, one row of current sources |
| levelshift | schematic | | | |

The drawn blocks add up to 38,828 um2 (0.039 mm2). The macro's area is that plus the level
shifters and the wiring between blocks, which are not drawn yet.

The pixel column core is drawn in one orientation at a 10 um row pitch: the 1 nA and the 100 nA
reference row at the foot, a dummy pixel, pixels 0 to 15 and a dummy pixel at the top. Each pd
bar lies in Metal1 under a grounded Metal2 strip, and the row lines run in Metal3 over the load's
vdd plate, so the extraction gives 1.8 aF from a pixel's own select line to its pd and nothing
from col or any other select line. You attach each photodiode to its labelled pd pin.

The generator's 1 nA output node is 2.03 fF of wiring in all, 0.14 fF of it to hi and hi_b. The
hold node couples 0.05 fF to sh and 0.12 fF to sh_b. The column's benches simulate every drawn
block as `make layout` extracts it: Magic's netlist of the GDS with every coupling kept and each
device's fingers and units merged into one device.

![Layout of the pixel column core, drawn by make layout-png](pixel_column.png)

![Layout of the calibration current generator, drawn by make layout-png](calgen.png)

![Layout of the column load, drawn by make layout-png](colload.png)

![Layout of the sample-and-hold, drawn by make layout-png](sample_hold.png)

![Layout of the buffer's Miller amplifier, drawn by make layout-png](miller_amp.png)

## Corner crossings

Besides the three signed-off corners, each block's shortest bench, one row's calibration with
the sequencer (`calrow`), the readout scan and the generators' cross calibration (`xcal`, three
mismatch samples) were run once, outside CI, where the ranges cross: fast and hot at 2.97 V
(ff_hot_low), slow and cold at 3.63 V (ss_cold_high), slow transistors with fast passives
(ss_bcs), and fast transistors with slow passives (ff_wcs). The run was `make crossings` on the
sources of revision efff48c, with every drawn block's merged extraction, and no row was missed.
Each figure is the worst of the four crossings.

| Row | Limit | Worst | Where |
|---|---|---|---|
| slope | >= 40 mV/decade | 46.1 | ss_bcs |
| accuracy | <= 10 % | 0.85 | ff_wcs |
| generator_1n | +-1 % | 0.238 | ff_wcs |
| generator_100n | +-1 % | 0.0046 | ff_wcs |
| phase_margin | >= 55 deg | 76.7 | ff_hot_low |
| level_shift_delay | <= 20 ns | 1.53 | ss_bcs |
| settling | <= 1 mV | 0.217 | ff_wcs |
| noise at 1 nA, at the corner's temperature, without the photocurrent's own shot noise | <= 500 uV rms | 152 | ff_hot_low |
| calrow_strobes | = 32 | 32 | every crossing |
| calrow_slope | >= 40 mV/decade | 46.1 | ss_bcs |
| calrow_settled | <= 0.1 mV | 0.0118 | ff_wcs |
| calrow_time | <= 125 us | 106.6 | every crossing |
| reference_settled | <= 0.1 mV | 0.035 | ff_wcs |
| scan_coupling | <= 1 % | 0.32 | ss_cold_high, alternating scene |
| cross_error | <= 0.3 % | 0.0055 | ff_hot_low, sample 3 |

The calibration row draws 0.34 to 0.42 mW at the crossings (0.42 mW at ff_wcs), against the
0.7 mW that the specification sets at typical.
