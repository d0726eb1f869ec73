* Readout noise at 1 nA, without the photocurrent's own shot noise: the bench photodiode's
* photocurrent (bphoto) is a behavioural source, which makes no noise in .noise
.include $ROOT/tb/column_bench.sp
.include $ROOT/tb/static_logic.sp

* second buffer for the bandwidth, at the column level
ibias_bw vdd ibias_bw 1u
xbias_bw vdd 0 ibias_bw vbn_bw ibuf_bw colload
vin_bw in_bw 0 dc 1.5 ac 1
xbuffer_bw vdd 0 in_bw out_bw ibuf_bw buffer
cload_bw out_bw 0 1p

.csparam logic_high = {vddd}

.control
* select row 1 at 1 nA, tracking
set high = "$&logic_high"
alter vsel1 dc = $high
alter vselb1 dc = 0
alter vlight1 dc = 1e-9
op
set level = "$&v(out)"
echo "column_level_v = $level"

* Print a net that only the extracted core has, so the log shows which core ran. The drawn
* follower source of row 1 is xpix1_src in the flat extraction, xpix1.src in the schematic.
echo "extracted_source_1_v = $&v(xcolumn.xslice.xarray.xpix1_src)"

* buffer bandwidth
alter vin_bw dc = $level
ac dec 50 1k 1g
meas ac bandwidth when vdb(out_bw) = -3 fall=1
set bandwidth = "$&bandwidth"
let bandwidth_mhz = bandwidth / 1e6
echo "bandwidth_mhz = $&bandwidth_mhz"

* integrate from 1 kHz to the bandwidth
* The input named here only sets the input-referred figure, which is not used. The light source
* cannot serve, since the noise analysis then fails to converge.
noise v(out) vin_bw dec 50 1k $bandwidth
let out_uv = 1e6 * onoise_total
echo "out_uv = $&out_uv"
.endc
.end
