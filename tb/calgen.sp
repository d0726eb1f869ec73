* Calibration generator into a pixel-like load
vdd vdd 0 {vdd}
iref vdd iref 1u

* steering and cross select levels from the drivers, through their output resistance
vhi hi_drive 0 {vdd}
vhib hib_drive 0 0
vxsel xsel_drive 0 0
rhi hi_drive hi 2k
rhib hib_drive hi_b 2k
rxsel xsel_drive xsel 2k

* generator, its cross switch held off with xbus on vdd as in a single column
xgen vdd 0 iref calline hi hi_b ref_line xsel vdd calgen

* the 1 nA reference row's load and switch on the idle 1 nA output
xref_load vdd vdd ref1 0 sg13_hv_nmos w=140u l=0.5u ng=28 ad=26.6p as=28.1p pd=151u ps=161u
xref_switch ref1 vdd ref_line 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* pixel-like load: a pixel load, its calibration switch and the column's share of calline
xload vdd vdd pdload 0 sg13_hv_nmos w=140u l=0.5u ng=28 ad=26.6p as=28.1p pd=151u ps=161u
xcal pdload vdd pdsw 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
vmeter pdsw calline 0
cline calline 0 55f

.control
* Keep the operating point from falling back to a transient, which would hide a failure.
optran 1 1 1 0 1u 0

* Preset every measurement out of range, because a failed operating point can still open a new plot.
* The vectors live in the constant plot, which both operating points read, and keep full precision.
let current = vector(2) * 0 + 1
let level = vector(2) * 0 - 1
let failures = 0
let point = 0
let high = @vhi[dc]

* measure the 100 nA output, then the 1 nA output
foreach output 100n 1n
  set before = $curplot
  op
  strcmp unchanged $curplot $before
  if $unchanged = 0
    let failures = failures + 1
  else
    let amps = i(vmeter)
    let volts = v(calline)
    let current[point] = amps
    let level[point] = volts
    echo "$output output: $&amps A into the load, calline at $&volts V"
  end

  * steer the 1 nA output onto calline
  alter vhi dc = 0
  alter vhib dc = $&high
  let point = point + 1
end

* count the outputs that kept a preset measurement
if current[0] > 0.5 or current[1] > 0.5 or level[0] < 0 or level[1] < 0
  let failures = failures + 1
end
if failures > 0
  echo "error: $&failures operating points or measurements failed"
  quit 1
end

* report errors against nominal
let e100 = 100 * (current[0] / 100e-9 - 1)
let e1 = 100 * (current[1] / 1e-9 - 1)
let at100p = 1.5 * e1 - 0.5 * e100
let at1u = 1.5 * e100 - 0.5 * e1
let v100 = level[0]
let v1 = level[1]
echo "e100_pct = $&e100"
echo "e1_pct = $&e1"
echo "gen_error_100p_pct = $&at100p"
echo "gen_error_1u_pct = $&at1u"
echo "calline_100n_v = $&v100"
echo "calline_1n_v = $&v1"

* report the worse output, sign kept
let worst = e100
if abs(e1) > abs(e100)
  let worst = e1
end
echo "outputs_pct = $&worst"
.endc
.end
