# Mullion-Log datasheet

Mullion-Log is one column of a logarithmic image sensor in IHP SG13G2. Each pixel converts
photocurrent to a voltage that falls by about 51 mV for every decade of light at 27 C, and a
two-point electronic calibration against an on-chip generator removes each pixel's offset and
gain. The signed-off figures, with the run that made them, are in the table of results in the
README. This page gives the operating conditions, the behaviour that you need to design the
column in, and the main curves.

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

## Transfer

The output falls with photocurrent. Each pixel follows V = a + b·ln(I) with b near −22 mV per
e-fold at 27 C, so the slope is 51 mV per decade at tt, 46 mV at ss_cold and 58 mV at ff_hot.
The pixel load runs in deep weak inversion (W/L 280), so the two-point fit at 1 nA and 100 nA
leaves under 1 % of error from 100 pA to 1 uA before mismatch. Below 100 pA the dark current
(30 fA at 27 C, doubling every 10 K) and junction leakage start to show, and at 10 pA and 70 C
the error is about 8 %.

![Transfer of the sixteen rows and calibrated error](transfer.png)

## Calibration

The generator steers 100 nA or 1 nA onto calline, and a replica pixel takes the output that is
not in use, so both mirrors run at all times. The 1 nA comes from a 100 nA diode of twenty
parallel units and an output stack of five units in series. Its mismatch is the largest error
that calibration cannot remove, because it is common to the sixteen pixels of a column: with
ten fixed-seed samples it moves a calibrated 100 pA by up to about 3 %.

Each calibration point is the mean of 32 held samples. The 1 nA point is settled to a few
microvolts by the time its strobes start, 50 us after the switch from 100 nA.

![Held output at each strobe of row 0](calrow.png)

## Readout

A row is read in 1 us. Its held sample is taken 750 ns after select, and the row stays selected
through the hold clock, so the column cannot move while the switch opens. Every pixel's follower
runs at its 3 uA read current all the time, so selecting a row draws no charge from its pd, and a
row deselected for 15 us reads within 0.1 mV of its settled value. The slowest case is a dim row
read after a dark one, because the column then slews down on the new row's sink alone while the
follower is off. On the extracted core a 3 nA or 5 nA row read after a dark row holds within
0.21 mV of its settled value 1 us after select, at every corner.

The drawn core keeps the row lines and col off every pd (see Layout below). In a scan
of three frames at the sequencer's timing, a 100 pA row reads within 0.27 % of current of the
same row held statically, both in a uniform scene and with rows alternating 100 pA and 1 uA.

The buffer is a two-stage Miller op-amp in unity gain with a phase margin of 78 to 92 degrees
into 1 pF (its schematic, since the buffer is not drawn yet). The readout noise at 1 nA and 70 C,
estimated from `.noise` from 1 kHz to the buffer's bandwidth while the sample-and-hold tracks,
is about 150 uV rms. ngspice has no periodic noise analysis, so the noise folded by the hold is
not in that figure.

## Power

The column draws about 0.36 mW at tt during calibration: 52 uA in the buffer, 3 uA in each of
the sixteen follower sinks, the generator's 1.3 uA and the two 1 uA references.

## Layout

The pixel column core is drawn in one orientation at a 10 um row pitch: the park load at the foot,
a dummy pixel, pixels 0 to 15 and a dummy pixel at the top. It measures 44.3 um by 190.2 um
(8425 um2, `signoff run signoff/pixel_column.toml`), is clean in DRC and matches its schematic in
LVS. Each pd bar lies in Metal1 under a grounded Metal2 strip, and the row lines run in Metal3 over
the load's vdd plate, so the extraction gives 1.8 aF from a pixel's own select line to its pd and
nothing from col or any other select line. You attach each photodiode to its labelled pd pin.

![Layout of the pixel column core, drawn by make layout-png](pixel_column.png)

## Corner crossings

Besides the three signed-off corners, each block's shortest bench, one row's calibration with
the sequencer (`calrow`) and the readout scan were run once, outside CI, where the ranges cross:
fast and hot at 2.97 V (ff_hot_low), slow and cold at 3.63 V (ss_cold_high), slow transistors
with fast passives (ss_bcs), and fast transistors with slow passives (ff_wcs). The run was
`make crossings` (`signoff sim scripts/crossings.toml ...`) on the extracted core, and no row
was missed. Each figure is the worst of the four crossings.

| Row | Limit | Worst | Where |
|---|---|---|---|
| slope | >= 40 mV/decade | 46.1 | ss_bcs |
| accuracy | <= 10 % | 1.16 | ff_wcs |
| generator_1n | +-1 % | 0.24 | ff_wcs |
| generator_100n | +-1 % | 0.005 | ff_wcs |
| phase_margin | >= 55 deg | 77.4 | ff_hot_low |
| level_shift_delay | <= 20 ns | 1.53 | ss_bcs |
| settling | <= 1 mV | 0.215 | ss_cold_high |
| noise, at the corner's temperature | <= 500 uV rms | 151 | ff_hot_low |
| calrow_strobes | = 32 | 32 | every crossing |
| calrow_slope | >= 40 mV/decade | 46.1 | ss_bcs |
| calrow_settled | <= 0.1 mV | 0.0067 | ff_wcs |
| calrow_time | <= 125 us | 106.6 | every crossing |
| scan_coupling | <= 1 % | 0.32 | ss_cold_high |

The calibration row draws 0.32 to 0.40 mW at the crossings (0.40 mW at ff_wcs), against the
0.7 mW that the specification sets at typical.
