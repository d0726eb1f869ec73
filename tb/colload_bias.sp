* Column load bias copy into a pixel sink
vdd vdd 0 {vdd}
iin vdd ibias 1u

* block under test
xdut vdd 0 ibias vbn ibuf colload

* one pixel sink on vbn, its drain held at the column's level
vcol col 0 1.3
xpixel_sink col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* the buffer's bias diode on ibuf
vbuf vdd buf_top 0
xbuf_diode ibuf ibuf buf_top vdd sg13_hv_pmos w=20u l=1u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u

.control
* Keep the operating point from falling back to a transient, which would hide a failure.
optran 1 1 1 0 1u 0
* Preset every figure out of range, because a failed operating point can still open a new plot
let sink_pct = vector(2) * 0 + 1e9
let buf_pct = vector(2) * 0 + 1e9
let failures = 0
let point = 0

* take both drain levels
foreach level 1.3 1.8
  alter vcol dc = $level
  set before = $curplot
  op
  strcmp unchanged $curplot $before
  if $unchanged = 0
    let failures = failures + 1
  else
    let sink = 100 * (-i(vcol) / 3e-6 - 1)
    let buf = 100 * (i(vbuf) / 5e-6 - 1)
    let sink_pct[point] = sink
    let buf_pct[point] = buf
    echo "col $level V: sink error $&sink %, ibuf error $&buf %, vbn $&v(vbn) V, ibuf $&v(ibuf) V"
  end
  let point = point + 1
end

* count the levels that kept a preset figure
if sink_pct[0] > 1e8 or sink_pct[1] > 1e8 or buf_pct[0] > 1e8 or buf_pct[1] > 1e8
  let failures = failures + 1
end

* report the worse level of each, sign kept
if failures = 0
  let sink_worst = sink_pct[0]
  if abs(sink_pct[1]) > abs(sink_pct[0])
    let sink_worst = sink_pct[1]
  end
  let buf_worst = buf_pct[0]
  if abs(buf_pct[1]) > abs(buf_pct[0])
    let buf_worst = buf_pct[1]
  end
  echo "sink_error_pct = $&sink_worst"
  echo "ibuf_error_pct = $&buf_worst"
else
  echo "error: $&failures operating points failed"
  quit 1
end
.endc
.end
