* Cross calibration of four generators on one reference pixel
.include $ROOT/tb/photodiode.sp

* levels above the listed blocks
.include $ROOT/cells/drivers.sp
.include $ROOT/cells/buffer.sp

* supplies and bench references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref_a iref_a 0 1u
ibias_a ibias_a 0 1u

* bias distribution
xbias vdd 0 iref_a ibias_a iref0 iref1 iref2 iref3 ibias0 ibias1 ibias2 ibias3 biasdist

* point counter
* One dc sweep of vpoint walks every state, so each starts from the solution of the one before.
* Points 2k and 2k+1 are slice k's turn on xref at 100 nA and at 1 nA. Points 8 and 9 close row
* 0's calibration switch in every slice at once, as the array calibrates a row, at 100 nA and at
* 1 nA.
vpoint point 0 dc 0
.func inside(x, first, last) {x > first - 0.5 && x < last + 0.5}

* row 0's calibration line, shared by the four slices
bcal cal_drive 0 v = {vddd} * inside(v(point), 8, 9)
rcal cal_drive cal_in 2k
bcalb calb_drive 0 v = {vddd} - v(cal_drive)
rcalb calb_drive cal_inb 2k
xcal vdd 0 vddd cal_in cal_inb cal0 levelshift
* row 0's line crosses the four slices
cwcal cal0 0 20f

* reference pixel select, on for the whole walk
vxref_sel xref_sel_drive 0 {vddd}
rxref_sel xref_sel_drive xref_sel_in 2k
vxref_selb xref_selb_drive 0 0
rxref_selb xref_selb_drive xref_sel_inb 2k
xxref_sel vdd 0 vddd xref_sel_in xref_sel_inb xref_sel levelshift
cwxref_sel xref_sel 0 5f

* one generator slice
* The generator with its calline, the park row and the 1 nA reference row as in the core, and
* row 0's pixel at dark behind a meter. The other rows' switches are lumped into calline's
* capacitance, which no operating point sees, and their leakage is common to both reads of a
* slice. Steering, park and cross select come through the slice's own level shifters.
.subckt xcal_slice vdd vddd point cal0 iref ibias vbn ibuf col xbus index=0
.param turn = {2 * index}
bhi hi_drive 0 v = {vddd} * (1 - inside(v(point), {turn + 1}, {turn + 1}) - inside(v(point), 9, 9))
rhi hi_drive hi_in 2k
bhib hib_drive 0 v = {vddd} - v(hi_drive)
rhib hib_drive hi_inb 2k
bpark park_drive 0 v = {vddd} * (1 - inside(v(point), {turn}, {turn + 1}) - inside(v(point), 8, 9))
rpark park_drive park_in 2k
bparkb parkb_drive 0 v = {vddd} - v(park_drive)
rparkb parkb_drive park_inb 2k
bxsel xsel_drive 0 v = {vddd} * inside(v(point), {turn}, {turn + 1})
rxsel xsel_drive xsel_in 2k
bxselb xselb_drive 0 v = {vddd} - v(xsel_drive)
rxselb xselb_drive xsel_inb 2k
xdrivers vdd 0 vddd hi_in hi_inb park_in park_inb hi hi_b park slice_drivers
xxsel vdd 0 vddd xsel_in xsel_inb xsel levelshift
xgen vdd 0 iref calline hi hi_b ref_line xsel xbus calgen
xpark vdd 0 park_node col calline 0 park vbn pixel
xref1 vdd 0 ref1_node col ref_line 0 vdd vbn pixel
xrow0 vdd 0 pd0 col meter 0 cal0 vbn pixel
xpd0 pd0 0 dark photodiode
vdark dark 0 0
vmeter meter calline 0
xload vdd 0 ibias vbn ibuf colload
ccalline calline 0 55f
cwhi hi 0 15f
cwhi_b hi_b 0 15f
cwpark park 0 15f
cwxsel xsel 0 15f
cwref_line ref_line 0 5f
.ends xcal_slice

xslice0 vdd vddd point cal0 iref0 ibias0 vbn0 ibuf0 col0 xbus xcal_slice index=0
xslice1 vdd vddd point cal0 iref1 ibias1 vbn1 ibuf1 col1 xbus xcal_slice index=1
xslice2 vdd vddd point cal0 iref2 ibias2 vbn2 ibuf2 col2 xbus xcal_slice index=2
xslice3 vdd vddd point cal0 iref3 ibias3 vbn3 ibuf3 col3 xbus xcal_slice index=3
cwxbus xbus 0 17.6f

* reference pixel on column 0
xref vdd 0 xref_node col0 xbus xref_sel vdd vbn0 pixel

* column 0's readout, tracking, with the buffer into its load
xhold vdd 0 col0 held vdd 0 sample_hold
xbuffer vdd 0 held out ibuf0 buffer
cload out 0 1p

* corner's temperature for the control block
btemperature temperature 0 v = temper
.csparam vdd_corner = {vdd}

* convergence
* A turn moves the park row, the reference pixel and calline between no current and the full
* current, which no plain Newton step follows, so those points start gmin stepping at once.
.option noopiter gminfactor=1e5
* Row 0's pd at dark carries only femtoamperes, and with some mismatch draws no stepping found it
* from the default start. Each operating point starts it half a volt under vdd, where the pixel's
* load holds it at dark.
.nodeset v(xslice0.pd0)={vdd - 0.5} v(xslice1.pd0)={vdd - 0.5} v(xslice2.pd0)={vdd - 0.5}
+ v(xslice3.pd0)={vdd - 0.5}

* KLU, as in the sweep, because Sparse's pivoting fills the matrix in at ss_cold.
.option klu

.control
shell rm -f xcal.txt
set csnumprec = 10

* walk every turn and row 0 at the corner
dc vpoint 0 9 1
rusage time totiter
if length(v(out)) < 10
  echo "xcal: walk stopped after $&length(v(out)) of 10 points"
  quit 1
end
foreach k 0 1 2 3
  let turn = 2 * $k
  let read100 = v(out)[turn]
  let read1 = v(out)[turn + 1]
  echo "$k xref 1e-7 $&read100" >> xcal.txt
  echo "$k xref 1e-9 $&read1" >> xcal.txt
end
let pixel100 = vector(4)
let pixel1 = vector(4)
let pixel100[0] = i(v.xslice0.vmeter)[8]
let pixel100[1] = i(v.xslice1.vmeter)[8]
let pixel100[2] = i(v.xslice2.vmeter)[8]
let pixel100[3] = i(v.xslice3.vmeter)[8]
let pixel1[0] = i(v.xslice0.vmeter)[9]
let pixel1[1] = i(v.xslice1.vmeter)[9]
let pixel1[2] = i(v.xslice2.vmeter)[9]
let pixel1[3] = i(v.xslice3.vmeter)[9]
foreach k 0 1 2 3
  let current100 = pixel100[$k]
  let current1 = pixel1[$k]
  echo "$k pixel 1e-7 $&current100" >> xcal.txt
  echo "$k pixel 1e-9 $&current1" >> xcal.txt
end

* Move the die 20 K and vdd 100 mV toward the other end of their ranges, as the sweep's drift
* walk does, and measure row 0's currents again.
let temperature_base = v(temperature)[0]
if temperature_base < 35
  let temperature_moved = temperature_base + 20
else
  let temperature_moved = temperature_base - 20
end
if vdd_corner < 3.45
  let vdd_moved = vdd_corner + 0.1
else
  let vdd_moved = vdd_corner - 0.1
end
echo "xcal: corrected at $&temperature_base C and $&vdd_corner V, moved to $&temperature_moved C and $&vdd_moved V"
set temperature_moved = "$&temperature_moved"
set vdd_moved = "$&vdd_moved"
option temp = $temperature_moved
alter vdd dc = $vdd_moved

dc vpoint 8 9 1
rusage time totiter
if length(v(out)) < 2
  echo "xcal: moved walk stopped early"
  quit 1
end
let moved100 = vector(4)
let moved1 = vector(4)
let moved100[0] = i(v.xslice0.vmeter)[0]
let moved100[1] = i(v.xslice1.vmeter)[0]
let moved100[2] = i(v.xslice2.vmeter)[0]
let moved100[3] = i(v.xslice3.vmeter)[0]
let moved1[0] = i(v.xslice0.vmeter)[1]
let moved1[1] = i(v.xslice1.vmeter)[1]
let moved1[2] = i(v.xslice2.vmeter)[1]
let moved1[3] = i(v.xslice3.vmeter)[1]
foreach k 0 1 2 3
  let current100 = moved100[$k]
  let current1 = moved1[$k]
  echo "$k moved 1e-7 $&current100" >> xcal.txt
  echo "$k moved 1e-9 $&current1" >> xcal.txt
end
.endc
.end
