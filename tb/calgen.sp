* Calibration generator into a pixel-like load
vdd vdd 0 {vdd}
iref vdd iref 1u

* steering levels from the drivers, through their output resistance
vhi hi_drive 0 {vdd}
vhib hib_drive 0 0
rhi hi_drive hi 2k
rhib hib_drive hi_b 2k

* generator
xgen vdd 0 iref calline hi hi_b ref_line calgen

* the 1 nA reference row's load and switch on the idle 1 nA output
xref_load vdd vdd ref1 0 sg13_hv_nmos w=140u l=0.5u ng=28 ad=26.6p as=28.1p pd=151u ps=161u
xref_switch ref1 vdd ref_line 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* pixel-like load: a pixel load, its calibration switch and the column's share of calline
xload vdd vdd pdload 0 sg13_hv_nmos w=140u l=0.5u ng=28 ad=26.6p as=28.1p pd=151u ps=161u
xcal pdload vdd pdsw 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
vmeter pdsw calline 0
cline calline 0 55f

.control
* measure both outputs
op
set i100 = "$&i(vmeter)"
set v100 = "$&v(calline)"
alter vhi dc = 0
alter vhib dc = $&vdd
op
set i1 = "$&i(vmeter)"
set v1 = "$&v(calline)"

* report errors against nominal
let e100 = 100 * ($i100 / 100e-9 - 1)
let e1 = 100 * ($i1 / 1e-9 - 1)
let at100p = 1.5 * e1 - 0.5 * e100
let at1u = 1.5 * e100 - 0.5 * e1
echo "e100_pct = $&e100"
echo "e1_pct = $&e1"
echo "gen_error_100p_pct = $&at100p"
echo "gen_error_1u_pct = $&at1u"
echo "calline_100n_v = $v100"
echo "calline_1n_v = $v1"

* report the worse output, sign kept
let worst = e100
if abs(e1) > abs(e100)
  let worst = e1
end
echo "outputs_pct = $&worst"
.endc
.end
