* Pixel slope on the drawn core
.include $ROOT/tb/photodiode.sp

* core under test
xdut vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 col calline
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 park vbn
+ 0 0 ref_line pixel_column
vdd vdd 0 {vdd}

* sink bias, one pixel sink's geometry at 3 uA as in the column load
ivbn vdd vbn 3u
xvbn vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* hold capacitor on col
xhold col 0 cap_cmim w=25.8u l=25.8u

* reference rows deselected, the 1 nA row fed as in readout
iref_line ref_line 0 1n

* park on, so calline rests at a pixel's level
vpark park_drive 0 dc {vdd}
rpark park_drive park 2k

* photodiodes, every pixel lit at 10^v(decade) A
vdecade decade 0 -10
blight light 0 v = pow(10, v(decade))
xpd0 pd0 0 light photodiode
xpd1 pd1 0 light photodiode
xpd2 pd2 0 light photodiode
xpd3 pd3 0 light photodiode
xpd4 pd4 0 light photodiode
xpd5 pd5 0 light photodiode
xpd6 pd6 0 light photodiode
xpd7 pd7 0 light photodiode
xpd8 pd8 0 light photodiode
xpd9 pd9 0 light photodiode
xpd10 pd10 0 light photodiode
xpd11 pd11 0 light photodiode
xpd12 pd12 0 light photodiode
xpd13 pd13 0 light photodiode
xpd14 pd14 0 light photodiode
xpd15 pd15 0 light photodiode

* row lines behind 2 kOhm, rows deselected and calibration off
vsel0 sel0_drive 0 dc 0
rsel0 sel0_drive sel0 2k
vsel1 sel1_drive 0 dc 0
rsel1 sel1_drive sel1 2k
vsel2 sel2_drive 0 dc 0
rsel2 sel2_drive sel2 2k
vsel3 sel3_drive 0 dc 0
rsel3 sel3_drive sel3 2k
vsel4 sel4_drive 0 dc 0
rsel4 sel4_drive sel4 2k
vsel5 sel5_drive 0 dc 0
rsel5 sel5_drive sel5 2k
vsel6 sel6_drive 0 dc 0
rsel6 sel6_drive sel6 2k
vsel7 sel7_drive 0 dc 0
rsel7 sel7_drive sel7 2k
vsel8 sel8_drive 0 dc 0
rsel8 sel8_drive sel8 2k
vsel9 sel9_drive 0 dc 0
rsel9 sel9_drive sel9 2k
vsel10 sel10_drive 0 dc 0
rsel10 sel10_drive sel10 2k
vsel11 sel11_drive 0 dc 0
rsel11 sel11_drive sel11 2k
vsel12 sel12_drive 0 dc 0
rsel12 sel12_drive sel12 2k
vsel13 sel13_drive 0 dc 0
rsel13 sel13_drive sel13 2k
vsel14 sel14_drive 0 dc 0
rsel14 sel14_drive sel14 2k
vsel15 sel15_drive 0 dc 0
rsel15 sel15_drive sel15 2k
vcal0 cal0_drive 0 dc 0
rcal0 cal0_drive cal0 2k
vcal1 cal1_drive 0 dc 0
rcal1 cal1_drive cal1 2k
vcal2 cal2_drive 0 dc 0
rcal2 cal2_drive cal2 2k
vcal3 cal3_drive 0 dc 0
rcal3 cal3_drive cal3 2k
vcal4 cal4_drive 0 dc 0
rcal4 cal4_drive cal4 2k
vcal5 cal5_drive 0 dc 0
rcal5 cal5_drive cal5 2k
vcal6 cal6_drive 0 dc 0
rcal6 cal6_drive cal6 2k
vcal7 cal7_drive 0 dc 0
rcal7 cal7_drive cal7 2k
vcal8 cal8_drive 0 dc 0
rcal8 cal8_drive cal8 2k
vcal9 cal9_drive 0 dc 0
rcal9 cal9_drive cal9 2k
vcal10 cal10_drive 0 dc 0
rcal10 cal10_drive cal10 2k
vcal11 cal11_drive 0 dc 0
rcal11 cal11_drive cal11 2k
vcal12 cal12_drive 0 dc 0
rcal12 cal12_drive cal12 2k
vcal13 cal13_drive 0 dc 0
rcal13 cal13_drive cal13 2k
vcal14 cal14_drive 0 dc 0
rcal14 cal14_drive cal14 2k
vcal15 cal15_drive 0 dc 0
rcal15 cal15_drive cal15 2k
.csparam row_high = {vdd}

.control
* Keep the operating point from falling back to a transient, which would hide a failed sweep.
optran 1 1 1 0 1u 0
set high = "$&row_high"
let slopes = vector(16)
let failures = 0
let row = 0

* select each row and take col at 100 pA and 1 uA
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vsel$r dc = $high
  set before = $curplot
  dc vdecade -10 -6 4
  set sweep = $curplot
  setplot const
  * A sweep that fails leaves no new plot, so the row counts as a failure.
  strcmp unchanged $sweep $before
  if $unchanged = 0
    let failures = failures + 1
  else
    let points = length({$sweep}.col)
    if points = 2
      let slope = 1000 * ({$sweep}.col[0] - {$sweep}.col[1]) / 4
      let slopes[row] = slope
      echo "row $r slope $&slope mV/decade"
    else
      let failures = failures + 1
    end
  end
  alter vsel$r dc = 0
  let row = row + 1
end

* report the smallest, or nothing when a row failed
if failures = 0
  let smallest = vecmin(slopes)
  echo "slope_mv_dec = $&smallest"
else
  echo "error: $&failures rows without a slope"
end
.endc
.end
