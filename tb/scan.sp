* Readout scan against static rows
* One scene a run: scene 0 lights every pixel at 100 pA, scene 1 lights even rows at 100 pA and
* odd rows at 1 uA. Each run holds every row statically, holds each odd row once more at the other
* scene's photocurrent for the slope, and scans its scene for three frames.
.include $ROOT/tb/column_bench.sp
.include $ROOT/tb/static_logic.sp

* KLU, not Sparse: at ss_cold Sparse's pivoting filled the matrix in, and factoring took nine
* times as long as at tt. KLU solves the same time points with the same Newton iterations.
.option klu

* strobe marker, the sequencer's strobe behind its output resistance
vstrobe strobe_drive 0 dc 0 pwl(0 0)
rstrobe strobe_drive strobe 2k
cstrobe strobe 0 5f

.csparam logic_high = {vddd}
.csparam scene = {scene}

* convergence
* Each static hold solves a fresh operating point of the whole column, which always falls back to
* gmin stepping. Starting that fallback at once, in larger factors, as the sweep does, and a
* 25 ns step limit in the static holds as in the scan took 10 % off the run and moved the scan
* figure by 0.00003 points of %. A gmin step that has not converged after 25 Newton iterations
* (itl2, 50 by default) gives up and is retried in a smaller step: over four holds of scene 1 that
* took 22 % fewer iterations at tt and ff_hot and 5 % fewer at ss_cold, with every read within
* 2 nV. The scan runs no dc sweep, which itl2 also limits.
.option noopiter gminfactor=1e5 itl2=25

.control
set high = "$&logic_high"
shell rm -f scan.txt scan_*_wave.txt reference_*_wave.txt slope_*_wave.txt
save v(strobe) v(out) v(vddd)
if scene = 0
  set name = uniform
else
  set name = alternating
end

* Hold once at 50 ns, with the row selected from the operating point, so that nothing moves before
* the hold. The held sample is read as the strobe marker falls 250 ns later, as in the scan, and
* the run ends 1 ns after that with sh still holding: tracking again after the read cost a sixth
* of a hold's Newton iterations and moved no read. Holding at 750 ns, the scan's select-to-hold
* time, read the same to 0.003 uV with 5 % more Newton iterations.
alter @vsh[pwl] = [ 0 $high 50n $high 50.15n 0 ]
alter @vshb[pwl] = [ 0 0 50n 0 50.15n $high ]
alter @vstrobe[pwl] = [ 0 0 50n 0 50.15n $high 300n $high 300.15n 0 ]

* the scene's photocurrents
let row = 0
while row < 16
  set index = "$&row"
  let light = 1e-10 + scene * (row - 2 * floor(row / 2)) * (1e-6 - 1e-10)
  alter vlight{$index} dc = $&light
  alter @vlight{$index}[pwl] = [ 0 $&light ]
  echo "light $name $&row $&light" >> scan.txt
  let row = row + 1
end

* every row held statically
let row = 0
while row < 16
  set index = "$&row"
  alter vsel{$index} dc = $high
  alter @vsel{$index}[pwl] = [ 0 $high ]
  alter vselb{$index} dc = 0
  alter @vselb{$index}[pwl] = [ 0 0 ]
  tran 2n 301n 0 25n
  wrdata reference_{$name}_{$index}_wave.txt v(strobe) v(out) v(vddd)
  alter vsel{$index} dc = 0
  alter @vsel{$index}[pwl] = [ 0 0 ]
  alter vselb{$index} dc = $high
  alter @vselb{$index}[pwl] = [ 0 $high ]
  destroy all
  let row = row + 1
end

* Each odd row held statically once more at the other scene's photocurrent, 1 uA in scene 0 and
* 100 pA in scene 1, which gives the slope that turns a difference in volts into one in current.
let row = 1
while row < 16
  set index = "$&row"
  let light = 1e-6 - scene * (1e-6 - 1e-10)
  let scene_light = 1e-10 + scene * (1e-6 - 1e-10)
  alter vlight{$index} dc = $&light
  alter @vlight{$index}[pwl] = [ 0 $&light ]
  echo "slope $&row $&light" >> scan.txt
  alter vsel{$index} dc = $high
  alter @vsel{$index}[pwl] = [ 0 $high ]
  alter vselb{$index} dc = 0
  alter @vselb{$index}[pwl] = [ 0 0 ]
  tran 2n 301n 0 25n
  wrdata slope_{$index}_wave.txt v(strobe) v(out) v(vddd)
  alter vsel{$index} dc = 0
  alter @vsel{$index}[pwl] = [ 0 0 ]
  alter vselb{$index} dc = $high
  alter @vselb{$index}[pwl] = [ 0 $high ]
  alter vlight{$index} dc = $&scene_light
  alter @vlight{$index}[pwl] = [ 0 $&scene_light ]
  destroy all
  let row = row + 2
end

* Scan three frames at the sequencer's timing, 4 MHz and four clocks a row. Row 15 is selected
* from the operating point and held in the first strobe, then row 0 is selected 250 ns later.
* Each row is held 750 ns after its select and deselected 250 ns after that, when sh tracks
* again and the next row is selected.
alter @vstrobe[pwl] = [ 0 0 750n 0 750.15n $high 1000n $high 1000.15n 0 1750n 0 1750.15n $high 2000n $high
+ 2000.15n 0 2750n 0 2750.15n $high 3000n $high 3000.15n 0 3750n 0 3750.15n $high 4000n $high
+ 4000.15n 0 4750n 0 4750.15n $high 5000n $high 5000.15n 0 5750n 0 5750.15n $high 6000n $high
+ 6000.15n 0 6750n 0 6750.15n $high 7000n $high 7000.15n 0 7750n 0 7750.15n $high 8000n $high
+ 8000.15n 0 8750n 0 8750.15n $high 9000n $high 9000.15n 0 9750n 0 9750.15n $high 10000n $high
+ 10000.15n 0 10750n 0 10750.15n $high 11000n $high 11000.15n 0 11750n 0 11750.15n $high
+ 12000n $high 12000.15n 0 12750n 0 12750.15n $high 13000n $high 13000.15n 0 13750n 0
+ 13750.15n $high 14000n $high 14000.15n 0 14750n 0 14750.15n $high 15000n $high 15000.15n 0
+ 15750n 0 15750.15n $high 16000n $high 16000.15n 0 16750n 0 16750.15n $high 17000n $high
+ 17000.15n 0 17750n 0 17750.15n $high 18000n $high 18000.15n 0 18750n 0 18750.15n $high
+ 19000n $high 19000.15n 0 19750n 0 19750.15n $high 20000n $high 20000.15n 0 20750n 0
+ 20750.15n $high 21000n $high 21000.15n 0 21750n 0 21750.15n $high 22000n $high 22000.15n 0
+ 22750n 0 22750.15n $high 23000n $high 23000.15n 0 23750n 0 23750.15n $high 24000n $high
+ 24000.15n 0 24750n 0 24750.15n $high 25000n $high 25000.15n 0 25750n 0 25750.15n $high
+ 26000n $high 26000.15n 0 26750n 0 26750.15n $high 27000n $high 27000.15n 0 27750n 0
+ 27750.15n $high 28000n $high 28000.15n 0 28750n 0 28750.15n $high 29000n $high 29000.15n 0
+ 29750n 0 29750.15n $high 30000n $high 30000.15n 0 30750n 0 30750.15n $high 31000n $high
+ 31000.15n 0 31750n 0 31750.15n $high 32000n $high 32000.15n 0 32750n 0 32750.15n $high
+ 33000n $high 33000.15n 0 33750n 0 33750.15n $high 34000n $high 34000.15n 0 34750n 0
+ 34750.15n $high 35000n $high 35000.15n 0 35750n 0 35750.15n $high 36000n $high 36000.15n 0
+ 36750n 0 36750.15n $high 37000n $high 37000.15n 0 37750n 0 37750.15n $high 38000n $high
+ 38000.15n 0 38750n 0 38750.15n $high 39000n $high 39000.15n 0 39750n 0 39750.15n $high
+ 40000n $high 40000.15n 0 40750n 0 40750.15n $high 41000n $high 41000.15n 0 41750n 0
+ 41750.15n $high 42000n $high 42000.15n 0 42750n 0 42750.15n $high 43000n $high 43000.15n 0
+ 43750n 0 43750.15n $high 44000n $high 44000.15n 0 44750n 0 44750.15n $high 45000n $high
+ 45000.15n 0 45750n 0 45750.15n $high 46000n $high 46000.15n 0 46750n 0 46750.15n $high
+ 47000n $high 47000.15n 0 47750n 0 47750.15n $high 48000n $high 48000.15n 0 48750n 0
+ 48750.15n $high 49000n $high 49000.15n 0
+ ]
alter @vsh[pwl] = [ 0 $high 750n $high 750.15n 0 1000n 0 1000.15n $high 1750n $high 1750.15n 0 2000n 0
+ 2000.15n $high 2750n $high 2750.15n 0 3000n 0 3000.15n $high 3750n $high 3750.15n 0
+ 4000n 0 4000.15n $high 4750n $high 4750.15n 0 5000n 0 5000.15n $high 5750n $high 5750.15n 0
+ 6000n 0 6000.15n $high 6750n $high 6750.15n 0 7000n 0 7000.15n $high 7750n $high 7750.15n 0
+ 8000n 0 8000.15n $high 8750n $high 8750.15n 0 9000n 0 9000.15n $high 9750n $high 9750.15n 0
+ 10000n 0 10000.15n $high 10750n $high 10750.15n 0 11000n 0 11000.15n $high 11750n $high
+ 11750.15n 0 12000n 0 12000.15n $high 12750n $high 12750.15n 0 13000n 0 13000.15n $high
+ 13750n $high 13750.15n 0 14000n 0 14000.15n $high 14750n $high 14750.15n 0 15000n 0
+ 15000.15n $high 15750n $high 15750.15n 0 16000n 0 16000.15n $high 16750n $high 16750.15n 0
+ 17000n 0 17000.15n $high 17750n $high 17750.15n 0 18000n 0 18000.15n $high 18750n $high
+ 18750.15n 0 19000n 0 19000.15n $high 19750n $high 19750.15n 0 20000n 0 20000.15n $high
+ 20750n $high 20750.15n 0 21000n 0 21000.15n $high 21750n $high 21750.15n 0 22000n 0
+ 22000.15n $high 22750n $high 22750.15n 0 23000n 0 23000.15n $high 23750n $high 23750.15n 0
+ 24000n 0 24000.15n $high 24750n $high 24750.15n 0 25000n 0 25000.15n $high 25750n $high
+ 25750.15n 0 26000n 0 26000.15n $high 26750n $high 26750.15n 0 27000n 0 27000.15n $high
+ 27750n $high 27750.15n 0 28000n 0 28000.15n $high 28750n $high 28750.15n 0 29000n 0
+ 29000.15n $high 29750n $high 29750.15n 0 30000n 0 30000.15n $high 30750n $high 30750.15n 0
+ 31000n 0 31000.15n $high 31750n $high 31750.15n 0 32000n 0 32000.15n $high 32750n $high
+ 32750.15n 0 33000n 0 33000.15n $high 33750n $high 33750.15n 0 34000n 0 34000.15n $high
+ 34750n $high 34750.15n 0 35000n 0 35000.15n $high 35750n $high 35750.15n 0 36000n 0
+ 36000.15n $high 36750n $high 36750.15n 0 37000n 0 37000.15n $high 37750n $high 37750.15n 0
+ 38000n 0 38000.15n $high 38750n $high 38750.15n 0 39000n 0 39000.15n $high 39750n $high
+ 39750.15n 0 40000n 0 40000.15n $high 40750n $high 40750.15n 0 41000n 0 41000.15n $high
+ 41750n $high 41750.15n 0 42000n 0 42000.15n $high 42750n $high 42750.15n 0 43000n 0
+ 43000.15n $high 43750n $high 43750.15n 0 44000n 0 44000.15n $high 44750n $high 44750.15n 0
+ 45000n 0 45000.15n $high 45750n $high 45750.15n 0 46000n 0 46000.15n $high 46750n $high
+ 46750.15n 0 47000n 0 47000.15n $high 47750n $high 47750.15n 0 48000n 0 48000.15n $high
+ 48750n $high 48750.15n 0 49000n 0 49000.15n $high
+ ]
alter @vshb[pwl] = [ 0 0 750n 0 750.15n $high 1000n $high 1000.15n 0 1750n 0 1750.15n $high 2000n $high
+ 2000.15n 0 2750n 0 2750.15n $high 3000n $high 3000.15n 0 3750n 0 3750.15n $high 4000n $high
+ 4000.15n 0 4750n 0 4750.15n $high 5000n $high 5000.15n 0 5750n 0 5750.15n $high 6000n $high
+ 6000.15n 0 6750n 0 6750.15n $high 7000n $high 7000.15n 0 7750n 0 7750.15n $high 8000n $high
+ 8000.15n 0 8750n 0 8750.15n $high 9000n $high 9000.15n 0 9750n 0 9750.15n $high 10000n $high
+ 10000.15n 0 10750n 0 10750.15n $high 11000n $high 11000.15n 0 11750n 0 11750.15n $high
+ 12000n $high 12000.15n 0 12750n 0 12750.15n $high 13000n $high 13000.15n 0 13750n 0
+ 13750.15n $high 14000n $high 14000.15n 0 14750n 0 14750.15n $high 15000n $high 15000.15n 0
+ 15750n 0 15750.15n $high 16000n $high 16000.15n 0 16750n 0 16750.15n $high 17000n $high
+ 17000.15n 0 17750n 0 17750.15n $high 18000n $high 18000.15n 0 18750n 0 18750.15n $high
+ 19000n $high 19000.15n 0 19750n 0 19750.15n $high 20000n $high 20000.15n 0 20750n 0
+ 20750.15n $high 21000n $high 21000.15n 0 21750n 0 21750.15n $high 22000n $high 22000.15n 0
+ 22750n 0 22750.15n $high 23000n $high 23000.15n 0 23750n 0 23750.15n $high 24000n $high
+ 24000.15n 0 24750n 0 24750.15n $high 25000n $high 25000.15n 0 25750n 0 25750.15n $high
+ 26000n $high 26000.15n 0 26750n 0 26750.15n $high 27000n $high 27000.15n 0 27750n 0
+ 27750.15n $high 28000n $high 28000.15n 0 28750n 0 28750.15n $high 29000n $high 29000.15n 0
+ 29750n 0 29750.15n $high 30000n $high 30000.15n 0 30750n 0 30750.15n $high 31000n $high
+ 31000.15n 0 31750n 0 31750.15n $high 32000n $high 32000.15n 0 32750n 0 32750.15n $high
+ 33000n $high 33000.15n 0 33750n 0 33750.15n $high 34000n $high 34000.15n 0 34750n 0
+ 34750.15n $high 35000n $high 35000.15n 0 35750n 0 35750.15n $high 36000n $high 36000.15n 0
+ 36750n 0 36750.15n $high 37000n $high 37000.15n 0 37750n 0 37750.15n $high 38000n $high
+ 38000.15n 0 38750n 0 38750.15n $high 39000n $high 39000.15n 0 39750n 0 39750.15n $high
+ 40000n $high 40000.15n 0 40750n 0 40750.15n $high 41000n $high 41000.15n 0 41750n 0
+ 41750.15n $high 42000n $high 42000.15n 0 42750n 0 42750.15n $high 43000n $high 43000.15n 0
+ 43750n 0 43750.15n $high 44000n $high 44000.15n 0 44750n 0 44750.15n $high 45000n $high
+ 45000.15n 0 45750n 0 45750.15n $high 46000n $high 46000.15n 0 46750n 0 46750.15n $high
+ 47000n $high 47000.15n 0 47750n 0 47750.15n $high 48000n $high 48000.15n 0 48750n 0
+ 48750.15n $high 49000n $high 49000.15n 0
+ ]

* row selects, row 15 selected from the operating point
alter @vsel0[pwl] = [ 0 0 1000n 0 1000.15n $high 2000n $high 2000.15n 0 17000n 0 17000.15n $high 18000n $high
+ 18000.15n 0 33000n 0 33000.15n $high 34000n $high 34000.15n 0
+ ]
alter @vselb0[pwl] = [ 0 $high 1000n $high 1000.15n 0 2000n 0 2000.15n $high 17000n $high 17000.15n 0 18000n 0
+ 18000.15n $high 33000n $high 33000.15n 0 34000n 0 34000.15n $high
+ ]
alter @vsel1[pwl] = [ 0 0 2000n 0 2000.15n $high 3000n $high 3000.15n 0 18000n 0 18000.15n $high 19000n $high
+ 19000.15n 0 34000n 0 34000.15n $high 35000n $high 35000.15n 0
+ ]
alter @vselb1[pwl] = [ 0 $high 2000n $high 2000.15n 0 3000n 0 3000.15n $high 18000n $high 18000.15n 0 19000n 0
+ 19000.15n $high 34000n $high 34000.15n 0 35000n 0 35000.15n $high
+ ]
alter @vsel2[pwl] = [ 0 0 3000n 0 3000.15n $high 4000n $high 4000.15n 0 19000n 0 19000.15n $high 20000n $high
+ 20000.15n 0 35000n 0 35000.15n $high 36000n $high 36000.15n 0
+ ]
alter @vselb2[pwl] = [ 0 $high 3000n $high 3000.15n 0 4000n 0 4000.15n $high 19000n $high 19000.15n 0 20000n 0
+ 20000.15n $high 35000n $high 35000.15n 0 36000n 0 36000.15n $high
+ ]
alter @vsel3[pwl] = [ 0 0 4000n 0 4000.15n $high 5000n $high 5000.15n 0 20000n 0 20000.15n $high 21000n $high
+ 21000.15n 0 36000n 0 36000.15n $high 37000n $high 37000.15n 0
+ ]
alter @vselb3[pwl] = [ 0 $high 4000n $high 4000.15n 0 5000n 0 5000.15n $high 20000n $high 20000.15n 0 21000n 0
+ 21000.15n $high 36000n $high 36000.15n 0 37000n 0 37000.15n $high
+ ]
alter @vsel4[pwl] = [ 0 0 5000n 0 5000.15n $high 6000n $high 6000.15n 0 21000n 0 21000.15n $high 22000n $high
+ 22000.15n 0 37000n 0 37000.15n $high 38000n $high 38000.15n 0
+ ]
alter @vselb4[pwl] = [ 0 $high 5000n $high 5000.15n 0 6000n 0 6000.15n $high 21000n $high 21000.15n 0 22000n 0
+ 22000.15n $high 37000n $high 37000.15n 0 38000n 0 38000.15n $high
+ ]
alter @vsel5[pwl] = [ 0 0 6000n 0 6000.15n $high 7000n $high 7000.15n 0 22000n 0 22000.15n $high 23000n $high
+ 23000.15n 0 38000n 0 38000.15n $high 39000n $high 39000.15n 0
+ ]
alter @vselb5[pwl] = [ 0 $high 6000n $high 6000.15n 0 7000n 0 7000.15n $high 22000n $high 22000.15n 0 23000n 0
+ 23000.15n $high 38000n $high 38000.15n 0 39000n 0 39000.15n $high
+ ]
alter @vsel6[pwl] = [ 0 0 7000n 0 7000.15n $high 8000n $high 8000.15n 0 23000n 0 23000.15n $high 24000n $high
+ 24000.15n 0 39000n 0 39000.15n $high 40000n $high 40000.15n 0
+ ]
alter @vselb6[pwl] = [ 0 $high 7000n $high 7000.15n 0 8000n 0 8000.15n $high 23000n $high 23000.15n 0 24000n 0
+ 24000.15n $high 39000n $high 39000.15n 0 40000n 0 40000.15n $high
+ ]
alter @vsel7[pwl] = [ 0 0 8000n 0 8000.15n $high 9000n $high 9000.15n 0 24000n 0 24000.15n $high 25000n $high
+ 25000.15n 0 40000n 0 40000.15n $high 41000n $high 41000.15n 0
+ ]
alter @vselb7[pwl] = [ 0 $high 8000n $high 8000.15n 0 9000n 0 9000.15n $high 24000n $high 24000.15n 0 25000n 0
+ 25000.15n $high 40000n $high 40000.15n 0 41000n 0 41000.15n $high
+ ]
alter @vsel8[pwl] = [ 0 0 9000n 0 9000.15n $high 10000n $high 10000.15n 0 25000n 0 25000.15n $high 26000n $high
+ 26000.15n 0 41000n 0 41000.15n $high 42000n $high 42000.15n 0
+ ]
alter @vselb8[pwl] = [ 0 $high 9000n $high 9000.15n 0 10000n 0 10000.15n $high 25000n $high 25000.15n 0
+ 26000n 0 26000.15n $high 41000n $high 41000.15n 0 42000n 0 42000.15n $high
+ ]
alter @vsel9[pwl] = [ 0 0 10000n 0 10000.15n $high 11000n $high 11000.15n 0 26000n 0 26000.15n $high 27000n $high
+ 27000.15n 0 42000n 0 42000.15n $high 43000n $high 43000.15n 0
+ ]
alter @vselb9[pwl] = [ 0 $high 10000n $high 10000.15n 0 11000n 0 11000.15n $high 26000n $high 26000.15n 0
+ 27000n 0 27000.15n $high 42000n $high 42000.15n 0 43000n 0 43000.15n $high
+ ]
alter @vsel10[pwl] = [ 0 0 11000n 0 11000.15n $high 12000n $high 12000.15n 0 27000n 0 27000.15n $high 28000n $high
+ 28000.15n 0 43000n 0 43000.15n $high 44000n $high 44000.15n 0
+ ]
alter @vselb10[pwl] = [ 0 $high 11000n $high 11000.15n 0 12000n 0 12000.15n $high 27000n $high 27000.15n 0
+ 28000n 0 28000.15n $high 43000n $high 43000.15n 0 44000n 0 44000.15n $high
+ ]
alter @vsel11[pwl] = [ 0 0 12000n 0 12000.15n $high 13000n $high 13000.15n 0 28000n 0 28000.15n $high 29000n $high
+ 29000.15n 0 44000n 0 44000.15n $high 45000n $high 45000.15n 0
+ ]
alter @vselb11[pwl] = [ 0 $high 12000n $high 12000.15n 0 13000n 0 13000.15n $high 28000n $high 28000.15n 0
+ 29000n 0 29000.15n $high 44000n $high 44000.15n 0 45000n 0 45000.15n $high
+ ]
alter @vsel12[pwl] = [ 0 0 13000n 0 13000.15n $high 14000n $high 14000.15n 0 29000n 0 29000.15n $high 30000n $high
+ 30000.15n 0 45000n 0 45000.15n $high 46000n $high 46000.15n 0
+ ]
alter @vselb12[pwl] = [ 0 $high 13000n $high 13000.15n 0 14000n 0 14000.15n $high 29000n $high 29000.15n 0
+ 30000n 0 30000.15n $high 45000n $high 45000.15n 0 46000n 0 46000.15n $high
+ ]
alter @vsel13[pwl] = [ 0 0 14000n 0 14000.15n $high 15000n $high 15000.15n 0 30000n 0 30000.15n $high 31000n $high
+ 31000.15n 0 46000n 0 46000.15n $high 47000n $high 47000.15n 0
+ ]
alter @vselb13[pwl] = [ 0 $high 14000n $high 14000.15n 0 15000n 0 15000.15n $high 30000n $high 30000.15n 0
+ 31000n 0 31000.15n $high 46000n $high 46000.15n 0 47000n 0 47000.15n $high
+ ]
alter @vsel14[pwl] = [ 0 0 15000n 0 15000.15n $high 16000n $high 16000.15n 0 31000n 0 31000.15n $high 32000n $high
+ 32000.15n 0 47000n 0 47000.15n $high 48000n $high 48000.15n 0
+ ]
alter @vselb14[pwl] = [ 0 $high 15000n $high 15000.15n 0 16000n 0 16000.15n $high 31000n $high 31000.15n 0
+ 32000n 0 32000.15n $high 47000n $high 47000.15n 0 48000n 0 48000.15n $high
+ ]
alter @vsel15[pwl] = [ 0 $high 1000n $high 1000.15n 0 16000n 0 16000.15n $high 17000n $high 17000.15n 0
+ 32000n 0 32000.15n $high 33000n $high 33000.15n 0 48000n 0 48000.15n $high 49000n $high
+ 49000.15n 0
+ ]
alter @vselb15[pwl] = [ 0 0 1000n 0 1000.15n $high 16000n $high 16000.15n 0 17000n 0 17000.15n $high 32000n $high
+ 32000.15n 0 33000n 0 33000.15n $high 48000n $high 48000.15n 0 49000n 0 49000.15n $high
+ ]
alter vsel15 dc = $high
alter vselb15 dc = 0

* scan the scene
* A 25 ns step limit moved no held sample by more than 0.3 uV against 10 ns.
tran 2n 49005n 0 25n
wrdata scan_{$name}_wave.txt v(strobe) v(out) v(vddd)
echo "scan $name 15" >> scan.txt
.endc
.end
