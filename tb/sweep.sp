* Static sixteen-row sweep of the column
.include $ROOT/tb/column_bench.sp
.include $ROOT/tb/static_logic.sp

* decade sweep
* A second photocurrent of 10^v(decade) A is enabled on one row at a time, so that a single dc
* sweep walks that row through the decades and each point starts from the last.
vdecade decade 0 -9

venable0 enable0 0 0
bdecade0 pd0 0 i = v(enable0) * pow(10, v(decade))
venable1 enable1 0 0
bdecade1 pd1 0 i = v(enable1) * pow(10, v(decade))
venable2 enable2 0 0
bdecade2 pd2 0 i = v(enable2) * pow(10, v(decade))
venable3 enable3 0 0
bdecade3 pd3 0 i = v(enable3) * pow(10, v(decade))
venable4 enable4 0 0
bdecade4 pd4 0 i = v(enable4) * pow(10, v(decade))
venable5 enable5 0 0
bdecade5 pd5 0 i = v(enable5) * pow(10, v(decade))
venable6 enable6 0 0
bdecade6 pd6 0 i = v(enable6) * pow(10, v(decade))
venable7 enable7 0 0
bdecade7 pd7 0 i = v(enable7) * pow(10, v(decade))
venable8 enable8 0 0
bdecade8 pd8 0 i = v(enable8) * pow(10, v(decade))
venable9 enable9 0 0
bdecade9 pd9 0 i = v(enable9) * pow(10, v(decade))
venable10 enable10 0 0
bdecade10 pd10 0 i = v(enable10) * pow(10, v(decade))
venable11 enable11 0 0
bdecade11 pd11 0 i = v(enable11) * pow(10, v(decade))
venable12 enable12 0 0
bdecade12 pd12 0 i = v(enable12) * pow(10, v(decade))
venable13 enable13 0 0
bdecade13 pd13 0 i = v(enable13) * pow(10, v(decade))
venable14 enable14 0 0
bdecade14 pd14 0 i = v(enable14) * pow(10, v(decade))
venable15 enable15 0 0
bdecade15 pd15 0 i = v(enable15) * pow(10, v(decade))
.csparam logic_high = {vddd}

.control
set high = "$&logic_high"
shell rm -f sweep.txt

* step through the rows
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vsel$r dc = $high
  alter vselb$r dc = 0

  * calibration points with the photocurrent at dark
  * The outer sweep moves hi_b and the inner one hi, so the first point steers 100 nA and the
  * last one 1 nA. The two points between them are not read.
  alter vcal$r dc = $high
  alter vcalb$r dc = 0
  alter vpark dc = 0
  alter vparkb dc = $high
  dc vhi $high 0 -$high vhib 0 $high $high
  let high_point = v(out)[0]
  let low_point = v(out)[3]
  echo "$r cal 1e-7 $&high_point" >> sweep.txt
  echo "$r cal 1e-9 $&low_point" >> sweep.txt
  alter vcal$r dc = 0
  alter vcalb$r dc = $high
  alter vpark dc = $high
  alter vparkb dc = 0
  alter vhi dc = $high
  alter vhib dc = 0

  * photocurrent decades from 10 pA to 1 uA
  alter venable$r dc = 1
  dc vdecade -11 -6 1
  let point = 0
  foreach light 1e-11 1e-10 1e-9 1e-8 1e-7 1e-6
    let held = v(out)[point]
    echo "$r photo $light $&held" >> sweep.txt
    let point = point + 1
  end
  alter venable$r dc = 0
  alter vsel$r dc = 0
  alter vselb$r dc = $high
end
.endc
.end
