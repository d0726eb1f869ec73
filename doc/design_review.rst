Design review
=============

The plan was reviewed before any design work by reading and arithmetic, against the
specification and the locked limits. A second review of the plan added cases 6 to 9, and a review
of the landed netlists, benches and sequencer, before the core was drawn, added cases 10 to 12,
and a review of the plan for the work beyond the specification added case 13. A review of the
drawn core, the model and the flow added cases 14 and 15, and the review of the plan for drift
tracking added cases 16 to 18. The review of the plan for several columns added cases 19 and
20, and the review of drift tracking and the drawn blocks added cases 21 to 25. Cases 26 to 28
come from the same review of several columns, and were taken up with the sequencer's cross pass.
Each row gives the failing case that was worked through, its severity, the fix, and the test or run in
this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 100 pA row, deselected for one 15 us scan, is selected after a 1 uA row. Its idle
       follower draws about 0.3 fC from pd when it turns on, which pd recovers from only with a
       time constant of 15 to 26 us, so the output is 2 to 3.4 mV off 1 us after select.
     - serious
     - Every pixel has its own follower sink on vbn, so each follower runs at its read current
       all the time and selecting a row moves no charge into pd. col has no DC sink.
     - ``settle`` at every corner: the 100 pA and 1 nA rows selected after 15 us and after a
       long deselection, held samples against the same row's settled held sample.
   * - 2
     - At an inversion coefficient of 0.015 the two-point fit leaves +6.9 % at 1 uA, and a
       generator at +-2 % with outputs of opposite sign adds 4 %, giving 11.3 % at 1 uA.
     - serious
     - Load W/L near 300, each generator output within 1 % at every corner, leakage onto
       calline below 3 pA at ff_hot.
     - ``calgen`` rows ``generator_100n`` and ``generator_1n``; ``sweep`` prints the 1 uA and
       100 pA errors apart (``error_1u_pct``, ``error_100p_pct``); locked ``accuracy`` row.
   * - 3
     - The model's FPN budget was set as an rms, while the row takes the worst decade of the
       worst of 200 draws of a sixteen-pixel standard deviation, which runs about 1.5 times the
       typical draw. 0.15 mV of point error gives 2.2 to 2.5 % against 2 %.
     - serious
     - Budget against the worst case: 1 nA point at most 0.4 % of an e-fold, 100 nA point at
       most 0.3 %, readout noise at most 0.2 mV a strobe, 1 nA strobes 4 clocks apart.
     - Unit test of the FPN statistic on synthetic pixels with a known spread; ``calrow``
       prints each point's scatter; the model bench holds ``fpn_model``, the worst decade of
       the worst of 200 fixed-seed noise draws, at every corner.
   * - 4
     - With the larger load on pd, the time constant at 1 nA and 70 C reaches 7 us, and a 40 us
       wait leaves a drift near the 0.1 mV limit.
     - moderate
     - 200 clocks (50 us) of wait at 1 nA; calline and pd share one capacitance budget.
     - Locked ``calrow_settled`` and ``calrow_time`` rows at every corner.
   * - 5
     - About 76 transistor runs, with the whole-column transient alone near 15 minutes, do not
       fit 30 minutes of CI.
     - moderate
     - Transients run with a 10 ns step limit and the bench stops the clock after its part of
       the sequence. The static sweep walks each row's decades in one dc sweep.
     - Wall time of the CI run, recorded in the README.
   * - 6
     - No row judged the calibrated current with mismatch in the generator's mirrors. The 1 nA
       comes from weak-inversion mirrors, where 1 mV of offset is 3 % of current, and the error
       is common to all sixteen pixels, so the FPN rows cannot see it.
     - serious
     - The generator's mismatch got its own share of the accuracy budget (5 % at 100 pA) before
       the mirrors were sized. The 1 nA comes from a 100 nA diode of ten parallel units and an
       output of ten units in series, which averages the offsets.
     - Project rows ``generator_mismatch`` (calgen) and ``accuracy_mismatch`` (sweep), each on
       ten fixed-seed mismatch samples at every corner.
   * - 7
     - Calibration used held samples but readout was tracked, so the hold pedestal (about 1 mV
       for 1 fC on 1 pF) entered the fit and not the readout, about 5 % of current.
     - serious
     - The sequencer holds and strobes every readout sample as in calibration. The row stays
       selected through the hold clock and the next row follows one clock later, so the column
       cannot move before the switch opens.
     - Sequencer testbench (readout order, hold and strobe timing); ``settle`` and ``column``
       take their figures from held samples.
   * - 8
     - The model's noiseless residual would leave out the spread of follower nonlinearity, so
       a sweep at 1.4 % and a noise-only model at 1.6 % would both pass while the column sits
       near 2.1 %.
     - serious
     - The model must carry each pixel's deviation from its two-point fit at every decade, from
       the same mismatch sample, and reproduce the sweep's FPN without noise.
     - ``model`` bench at every corner and on three mismatch samples: each pixel's law through its
       1 nA and 100 nA points, its leakage from 10 pA and its own deviation at every decade from
       10 pA to 1 uA, all from the bench's own sweep of the extracted core. Project row
       ``model_reproduces_sweep`` holds the model's noiseless FPN at each decade within 0.01
       points of the sweep's (about 1e-5 in the run), and ``model_agreement`` holds the model
       within 2 mV of the transistors at the half decades that it was not set from.
   * - 9
     - The model's calibration noise came from a run with a silent bench photocurrent, which
       leaves out the generator's own shot and flicker noise at 1 nA.
     - moderate
     - The model's calibration noise must come from .noise runs with the generator feeding the
       pixel through calline and the calibration switch, at both currents.
     - ``model`` bench: ``.noise`` at out with the generator feeding rows 0, 8 and 15 through
       calline and the calibration switch, at 100 nA and at 1 nA, fitted as an offset, a
       first-order part and a white part at whole-clock lags. Project row ``model_noise`` holds
       the variance of a 32-strobe mean on the model within 10 % of the one computed from the
       spectrum (about 4 % in the run).
   * - 10
     - pd sits near 80 fF with a time constant of about 21 us at 100 pA. 20 aF from a select
       line to pd lifts pd by 0.83 mV when the row is selected, and 92 % of it is still there
       at the hold 750 ns later, about 3 % of current. Calibration keeps the row selected, so
       neither calibration point holds the kick. col moves by up to 200 mV between a 100 pA
       and a 1 uA row, so 0.3 fF from col to a dim pd reads 2.5 % off in a mixed scene and not
       at all in a uniform one. No DC row can see either.
     - serious
     - In the drawn core each pd bar lies in Metal1 under a vss Metal2 strip, the row lines run
       in Metal3 over the vdd Metal2 plate of the load, and col and calline run at the edges.
       The extraction gives 1.8 aF from a pixel's own select line to its pd and nothing from
       col, park or any other select line.
     - ``scan`` on the extracted core at every corner: three frames of readout at the
       sequencer's timing, with every pixel at 100 pA and with rows alternating 100 pA and
       1 uA, each held sample against the same row's static held sample. Project row
       ``scan_coupling`` (at most 1 % of current).
   * - 11
     - The settle bench held 1 us after select where the sequencer holds at 750 ns, and its
       down-steps missed the worst one. From a dark row to a row near 3 nA, col slews on the
       new row's 3 uA sink alone while the follower is cut off, and the follower's gate charge
       moves pd.
     - moderate
     - None needed. Held at 750 ns and read at 1 us after select, a dark-to-3 nA step and a
       dark-to-5 nA step (the worst current found in a sweep of the step's target) stay within
       a quarter of the 1 mV limit at every corner.
     - ``settle`` at every corner on the extracted core, with the dark-to-3 nA and dark-to-5 nA
       steps, the hold at 750 ns and the output read 1 us after select (locked ``settling``
       row).
   * - 12
     - The power row takes vdd and vddd from ``calrow``, but the co-simulated sequencer draws
       nothing from vddd in ngspice, so the logic's own power is in no figure.
     - moderate
     - The flow's power report at the typical corner gives the sequencer's power, which the
       datasheet adds to the column's.
     - ``flow`` bench, ``power_uw``: about 33 uW at 1.2 V and 25 C with the 4 MHz clock and 0.1
       transitions a clock on data nets, from the routed layout with its extracted parasitics.
       With the column's 0.36 mW the macro draws about 0.39 mW against 0.7 mW.
   * - 13
     - CI may run on two cores with two hours, so it must fit in 7,200 s of CPU. The clean-clone
       run of the signed-off column took 17,350 s, because Magic lists every finger of the
       nineteen loads as a device (532 of the core's 623) and every bench on the core pays for
       them. Merging fingers redraws the fixed-seed mismatch, and a merge that dropped an
       attofarad coupling onto pd would pass the sign-off's floor of half of Magic's
       capacitance.
     - moderate
     - The project extracts the core with Magic itself and merges each device's fingers, with a
       test that every net's capacitance and every coupling onto pd equal Magic's own
       extraction. The sweep hands calibration from row to row without gmin stepping, and the
       co-simulated transients and the scan take a 25 ns step limit. Mismatch samples are
       redrawn and hold their limits.
     - ``tests/test_extraction.py``, and the CPU time of the clean-clone CI run, which
       ``.ci/run`` holds to 7,200 s: 4,758 s (871 s of wall time on 8 cores) for revision
       fac082d and 4,421 s for 3a047cc, with SIGNOFF PASS on both configurations.
   * - 14
     - Calibrated at 27 C, a die 1.5 K warmer reads 100 pA 2.37 mV higher at col (+1.58 mV/K
       against -22.2 mV per e-fold), which the fit inverts to 89.9 pA, the whole 10 % limit.
       The drift is common to the column, so no FPN row sees it, and every bench calibrates and
       reads at one temperature.
     - serious
     - Two reference rows, pixels without a photodiode that carry the generator's 100 nA and
       1 nA, are read in every frame, and the correction code moves each pixel's calibration
       points by their change since the baseline.
     - ``sweep`` at every corner with ten mismatch samples: after its calibration points and
       reference baseline it moves the die 20 K and vdd 100 mV and reads every pixel and both
       reference rows again (row ``drift_accuracy``, at most 10 %; ``drift_uncorrected``
       printed beside it). ``tests/test_drift.py`` for the correction code.
   * - 15
     - The load's gate and drain sit on vdd, so col follows vdd at about 0.75 V/V, 3.4 % of
       current per mV. A 3 mV shift between calibration and readout uses the whole accuracy,
       and every bench holds vdd constant from reset release to the last strobe.
     - serious
     - The same reference rows, on the same vdd.
     - The 100 mV move of ``drift_accuracy``, and the ``column`` bench, which steps vdd by 3 mV
       after cal_done and prints the corrected error frame by frame at N = 4 frames averaged.
   * - 16
     - During each 1 nA point the 1 nA reference row gets no current for 82 us, rises 88 to
       104 mV and takes about 40 us to return within 0.1 mV. A baseline read right after the
       last row, or a first frame at cal_done, would be tens of millivolts off.
     - serious
     - A reference phase after the last row, with every calibration switch open and ``hi``
       and ``park`` high, waits 160 clocks before the baseline strobes and has its own
       counter. cal_done rises after it, 7204 clocks (1.80 ms) after reset release.
     - ``calrow`` at every corner runs row 0, the reference phase and two frames, the second
       100.5 us after the last baseline strobe, and holds every baseline strobe within 0.1 mV
       of the same row's read in that frame (row ``reference_settled``: 0.012 to 0.019 mV).
       The sequencer's self-checking bench and reset test check the phase clock by clock, and
       the model carries it (``calibration_time``).
   * - 17
     - One reference strobe carries about 0.18 mV of noise, which extrapolation to 100 pA and
       1 uA turns into 1.1 to 1.3 % of current, frozen for the whole session if the baseline is
       a single strobe. Averaging frames to quiet the running correction also delays a supply
       step by as many frames.
     - moderate
     - The baseline is the mean of 32 strobes of each reference row. They are taken in 32
       pairs of readout slots, so each is held 750 ns after select like a frame's read (a read
       after a long selection sat 0.17 mV away from a frame's). The frame count is the
       caller's, and the datasheet gives its noise and step recovery.
     - ``calrow`` prints the baseline's scatter (``ref_scatter_mv``), the model prints the
       noise of one reference strobe and of the 32-strobe mean over 200 draws
       (``baseline_strobe_mv``, ``baseline_scatter_mv``), and ``column`` prints the corrected
       error of every frame around a 3 mV step of vdd.
   * - 18
     - With drift tracking every calibrated current is referred to the generator and so to
       iref. A change of iref between calibration and readout moves every current one to one,
       and an on-chip reference drifting 0.2 %/K uses 4 % of the accuracy in 20 K.
     - moderate
     - The datasheet states the change of iref that the accuracy allows (5 %).
     - ``scripts/iref_drift.sh``, run once outside CI: the drift walk with iref 5 % higher and
       5 % lower after calibration, at every corner without mismatch.
   * - 19
     - Each reference pixel read is a strobe mean like a calibration point, about 80 uV at
       1 nA (0.4 % of current), common to the slice's sixteen pixels and about 0.6 % at
       100 pA. Against a spread of about 1.3 % between generators the stripes shrink only
       threefold, while a noiseless cross row and a 2 % model row would both pass.
     - serious
     - The noiseless correction is held to 0.3 % (aim 0.1 %), and the array's FPN with noise
       is aimed at 1.2 % on the model. The cross pass is not bound by the 2 ms of calibration
       and may take more strobes.
     - ``xcal`` at every corner with ten mismatch samples (row ``cross_error``, with
       ``cross_spread`` printed beside it). The array's model, run by ``make array`` outside
       CI for its CPU time, holds ``array_fpn_model`` at every corner, the FPN of four slices with 200 fixed-seed noise draws, and prints each
       slice's corrected error with noise beside it, the same without the cross correction
       and the FPN of sixteen slices at tt.
   * - 20
     - A cross-pass transient of about 850 us at three corners costs 2,200 to 6,600 s of CPU,
       and static walks with calibration-style handovers 900 to 1,800 s, against the 556 s that
       revision 5634d37 left under the 7,200 s that CI checks.
     - serious
     - Every new bench is priced at tt before it joins CI, and CI pays for it elsewhere first,
       with a budget of 6,000 s. ``xcal`` is one DC walk of ten points, so it needs no
       handovers.
     - The CPU time of the clean-clone CI run, in the README.
   * - 21
     - The datasheet's corner-crossings table predated the reference rows and the drawn
       generator and readout.
     - minor
     - ``make crossings`` runs again on every drawn block's extraction, with the reference
       rows and the cross calibration.
     - The crossings table of the datasheet, which names its run.
   * - 22
     - ``tb/calgen.sp`` kept the measured current as a string of about six digits, so the
       100 nA error came in steps of 0.001 % and the datasheet printed -1.11e-14 %.
     - minor
     - The bench keeps both currents as vectors at full precision and fails when an
       operating point is missing.
     - ``tests/test_block_decks.py``: errors of 1.2 and -3.4 ppm must come through the deck,
       and a missing operating point must fail it.
   * - 23
     - The running reference refuses fewer than N frames, so the first N - 1 frames after
       cal_done have no corrected current, which the datasheet did not say.
     - minor
     - The datasheet says so in its section on the frames averaged.
     - ``tests/test_drift.py``: a running reference over more frames than were read is
       refused.
   * - 24
     - The column load's 1:3 pMOS mirror is placed dummy, source, diode, source, source,
       dummy: interdigitated but not common-centroid. It moves only the common sink current,
       which calibration removes.
     - minor
     - A common-centroid order when the column load is next drawn. Waiting for that redraw.
     - Not covered yet. ``colload``'s own row holds the sink copy within 10 %.
   * - 25
     - Both reference rows sit below the bottom dummy pixel, so the 1 nA row is an edge row.
       Only their changes are used, and the drift spread is 0.13 to 0.24 %.
     - minor
     - A dummy below them when the core is next drawn. Waiting for that redraw.
     - Not covered yet. ``drift_spread`` prints the spread that remains.
   * - 26
     - A cross pass inside calibration, between the last row and the reference phase, adds
       96 N + 200 + 288 N clocks and puts cal_done at 2.24 ms for four slices and 3.39 ms for
       sixteen, while a calibration_time row judged on one column would still pass.
     - serious
     - Calibration of the array is unchanged: every slice in parallel, every ``hi[k]`` driven
       together, cal_done within 2 ms. The cross pass is a mode of its own, run on request
       after cal_done, with ``hi`` and ``park`` one line a slice and its own ``cross_done``.
     - ``tb/logic/run.sh`` at ``COLUMNS = 4``: cal_done after 7204 clocks, the pass's lines
       clock by clock and every case of the request. ``array_calibration_time`` holds cal_done
       within 2 ms on the array's model at every corner (``make array``, outside CI), and the model prints the pass's time
       for four slices and, at tt, for sixteen.
   * - 27
     - With every slice's 100 nA turn first and a 200-clock wait in which every 1 nA flows into
       the park rows, the reference pixel carries only leakage and rises about 72 mV above its
       1 nA level, which leaves 0.03 to 0.1 mV in the first slice's strobe mean (0.1 to 0.4 %
       against the array's mean). The static ``xcal`` cannot see it.
     - serious
     - Each slice's turn is shaped like a row's calibration: 100 nA first, which empties the
       reference pixel within half a microsecond, then 1 nA from the slice's own 100 nA level
       after 200 clocks, so every slice settles the same way.
     - ``xpass`` at ff_hot in CI, with the sequencer in co-simulation: ``cross_settled`` holds
       each turn's last sixteen strobes against its first sixteen within 0.02 mV, and
       ``cross_return`` each slice's 1 nA reference row after the pass within 0.1 mV. Run once
       at tt and ss_cold outside CI, recorded in the datasheet.
   * - 28
     - One reference read carries about 0.21 mV rms, 0.75 % of current at 100 pA after four
       frames. Each slice reads its own reference rows, so drift tracking slice by slice puts
       independent offsets on the slices that change every few frames: stripes seven times the
       correction's aim, which no time-averaged FPN row sees.
     - serious
     - The array's drift correction takes the die's common change from the mean of all slices'
       reference reads over the caller's few frames, and each slice's departure from it over
       many frames (``mullion.drift.array_running``). With one slice it is the column's.
     - ``tests/test_array_drift.py``: a known common drift with noise drawn in each slice
       (fixed seed) leaves the slices' corrections within 74.2 uV of each other after the
       array correction, and not slice by slice; one slice is the column's correction; a
       missing or garbled read of one slice fails. On the array's model (``make array``) ``array_stripes``
       prints the slices' spread of drift corrections in one frame of a uniform scene, with the
       array's correction and slice by slice.
   * - 29
     - The bench photocurrent is noiseless in .noise, so the noise figure omits its shot
       noise, yet the datasheet read as the pixel's noise at 1 nA.
     - minor
     - The Readout paragraph and noise row say so.
     - Not covered.
   * - 30
     - Parts of the generator's nMOS gates lay 22.3 um from substrate ties (LU.b); the kit's
       deck passes any shape partly near one.
     - serious
     - Tie strip between the 10:1 outputs; narrower 1 nA ring.
     - ``make latchup``; ``tests/test_latchup.py``.
