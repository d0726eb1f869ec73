* Whole column: row 0 calibrated by the sequencer, then eight frames with a step of vdd
* Row 0 calibrates from 100 us and the reference phase ends with cal_done at 310.9 us. Eight
* frames of 18 us are read from 311 us, and vdd steps up by 3 mV at 383.5 us, between the last
* read of frame 3 and the first of frame 4.
.param clock_cycles = 1824
.param cal_rows = 1
.param resume_at = 1
.param resume_cycles = 1
.include $ROOT/tb/column_bench.sp
.include $ROOT/tb/sequencer_drive.sp

* KLU, not Sparse: at ss_cold Sparse's pivoting filled the matrix in, and factoring took nine
* times as long as at tt. KLU solves the same time points with the same Newton iterations.
.option klu
.csparam logic_high = {vddd}
.csparam supply = {vdd}
.csparam stepped = {vdd + 0.003}

.control
set high = "$&logic_high"
shell rm -f column_light.txt column_step.txt

* step vdd after frame 3
alter @vdd[pwl] = [ 0 0 10u $&supply 383.5u $&supply 383.6u $&stepped ]
echo "383.5e-6 0.003" > column_step.txt

* light rows 1 to 15 from the start, log-spaced from 100 pA to 1 uA
* Only row 0 calibrates here, so only row 0 waits in the dark. The other rows skip the slow
* discharge of their pd after the shutter opens (up to 400 us at 100 pA), which is a property
* of the pixel and not of the readout.
alter vlight1 dc = 1e-10
alter @vlight1[pwl] = [ 0 1e-10 ]
echo "1 1e-10" >> column_light.txt
alter vlight2 dc = 1.931e-10
alter @vlight2[pwl] = [ 0 1.931e-10 ]
echo "2 1.931e-10" >> column_light.txt
alter vlight3 dc = 3.728e-10
alter @vlight3[pwl] = [ 0 3.728e-10 ]
echo "3 3.728e-10" >> column_light.txt
alter vlight4 dc = 7.197e-10
alter @vlight4[pwl] = [ 0 7.197e-10 ]
echo "4 7.197e-10" >> column_light.txt
alter vlight5 dc = 1.389e-09
alter @vlight5[pwl] = [ 0 1.389e-09 ]
echo "5 1.389e-09" >> column_light.txt
alter vlight6 dc = 2.683e-09
alter @vlight6[pwl] = [ 0 2.683e-09 ]
echo "6 2.683e-09" >> column_light.txt
alter vlight7 dc = 5.179e-09
alter @vlight7[pwl] = [ 0 5.179e-09 ]
echo "7 5.179e-09" >> column_light.txt
alter vlight8 dc = 1e-08
alter @vlight8[pwl] = [ 0 1e-08 ]
echo "8 1e-08" >> column_light.txt
alter vlight9 dc = 1.931e-08
alter @vlight9[pwl] = [ 0 1.931e-08 ]
echo "9 1.931e-08" >> column_light.txt
alter vlight10 dc = 3.728e-08
alter @vlight10[pwl] = [ 0 3.728e-08 ]
echo "10 3.728e-08" >> column_light.txt
alter vlight11 dc = 7.197e-08
alter @vlight11[pwl] = [ 0 7.197e-08 ]
echo "11 7.197e-08" >> column_light.txt
alter vlight12 dc = 1.389e-07
alter @vlight12[pwl] = [ 0 1.389e-07 ]
echo "12 1.389e-07" >> column_light.txt
alter vlight13 dc = 2.683e-07
alter @vlight13[pwl] = [ 0 2.683e-07 ]
echo "13 2.683e-07" >> column_light.txt
alter vlight14 dc = 5.179e-07
alter @vlight14[pwl] = [ 0 5.179e-07 ]
echo "14 5.179e-07" >> column_light.txt
alter vlight15 dc = 1e-06
alter @vlight15[pwl] = [ 0 1e-06 ]
echo "15 1e-06" >> column_light.txt

* open row 0's shutter at 1 uA after its calibration, then read from cal_done
alter @vlight0[pwl] = [ 0 0 207.5u 0 207.51u 1e-6 ]
echo "0 1e-6" >> column_light.txt
alter @vread[pwl] = [ 0 0 311u 0 311.0002u $high 455.5u $high 455.5002u 0 ]

save v(strobe) v(hi_in) v(out) v(vddd) v(read) v(cal_done) v(row0) v(row1) v(row2) v(row3) v(row4)
* A 100 ns step limit moved no held sample of row 0 by more than 1.2 uV against 25 ns.
* ngspice lowers trtol to 1 in any deck with XSPICE devices; xtrtol gives back its default of 7,
* which every bench without the sequencer runs at. Over the first row's 32 strobes at 100 nA it
* moved no held sample by more than 1.4 uV and took 30 % fewer time points.
set xtrtol = 7
tran 5n 455.6u 0 100n
rusage time totiter
wrdata column_wave.txt v(strobe) v(hi_in) v(out) v(vddd) v(read) v(cal_done) v(row0) v(row1) v(row2) v(row3) v(row4)
.endc
.end
