* Buffer loop gain into 1 pF

* supplies, with ammeters for each block
vdd vdd 0 {vdd}
vampsupply vdd vdd_amp 0
vloadsupply vdd vdd_load 0

* column load from the bench's 1 uA bias
ibias vdd ibias 1u
xload vdd_load 0 ibias vbn ibuf colload

* sixteen pixel sinks on vbn with 0.5 pF of wire, one of them metered
vsink0 col sink0 0
xsink0 sink0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink1 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink2 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink3 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink4 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink5 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink6 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink7 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink8 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink9 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink10 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink11 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink12 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink13 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink14 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink15 col vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vcol col 0 1.3
cwire vbn 0 0.5p

* Drive the input through the sample-and-hold's switch onto its 1 pF hold
* capacitor. The switch resistance is noiseless so that .noise reports the
* buffer alone.
vin drive 0 dc 0.8 ac 0 pwl(0 0.8 1u 0.8 1.001u 1.0 2u 1.0 2.001u 0.8 3u 0.8 3.001u 1.8
+ 4u 1.8 4.001u 2.0 5u 2.0 5.001u 1.8 6u 1.8 6.001u 0.7 7u 0.7)
rswitch drive held 2k noisy=0
xhold held 0 cap_cmim w=25.8u l=25.8u

* op-amp in unity gain into the next stage's 1 pF
xamp vdd_amp 0 held fb out ibuf miller_amp
xnext out 0 cap_cmim w=25.8u l=25.8u

* Break the loop between out and inn with a Tian probe, which keeps the
* 1 pF load on out and the gate of inn on fb. A 0 V source carries the
* voltage injection and a current source the current injection.
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
set noaskquit
set pm_worst = 1000
set ugf_low = 1e12
set gain_low = 1000
set offset_worst = 0

* sweep the input over the column range
foreach level 0.7 0.8 1.3 2.0
  alter vin dc = $level
  op
  let offset = 1000 * abs(v(out) - v(held))
  set offset = "$&offset"
  if offset > $offset_worst
    set offset_worst = "$offset"
  end

  * run the voltage injection, then the current injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1 1g
  let tv = -v(out) / v(fb)
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 1g
  let ti = i(vprobe) / (1 - i(vprobe))
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)

  * read crossover, phase and low-frequency gain
  let ugf = -1
  let phase = 1000
  let gain = -1000
  meas ac ugf when loop_db = 0 fall = 1
  meas ac phase find loop_deg when loop_db = 0 fall = 1
  meas ac gain find loop_db at = 10
  let pm = 180 + phase
  if ugf <= 0 or pm > 180 or pm < -180 or gain < -100
    echo "error: loop gain not measured at $level V"
    quit 1
  end
  echo "input $level V: ugf $&ugf Hz, phase margin $&pm deg, gain $&gain dB, offset $offset mV"

  * keep the loop response for the datasheet
  set loop_file = loop_{$level}.txt
  wrdata $loop_file loop_db loop_deg
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
  if ugf < $ugf_low
    set ugf_low = "$&ugf"
  end
  if gain < $gain_low
    set gain_low = "$&gain"
  end
end
alter iprobe acmag = 0

* read supply currents at mid range
alter vin dc = 1.3
op
let amp_ua = 1e6 * i(vampsupply)
let colload_ua = 1e6 * i(vloadsupply)
let sink_ua = 1e6 * i(vsink0)
set amp_ua = "$&amp_ua"
set colload_ua = "$&colload_ua"
set sink_ua = "$&sink_ua"

* find the closed-loop bandwidth
alter vin acmag = 1
ac dec 40 1k 1g
let closed_db = db(v(out))
let f3db = -1
meas ac f3db when closed_db = -3 fall = 1
if f3db <= 0
  echo "error: no closed-loop bandwidth"
  quit 1
end
let f3db_mhz = f3db / 1e6
set f3db_mhz = "$&f3db_mhz"

* integrate output noise from 1 kHz to that bandwidth
noise v(out) vin dec 40 1k $&f3db
let noise_uv = 1e6 * onoise_total
if noise_uv <= 0
  echo "error: no output noise"
  quit 1
end
set noise_uv = "$&noise_uv"
alter vin acmag = 0

* step the input by 200 mV at both ends, then slew over the range
alter vin dc = 0.8
tran 1n 7u
let settle_worst = -1
foreach start 1 2 4 5
  let final = -1
  let settled = -1
  meas tran final find v(out) at = {$start}.95u
  let error = abs(v(out) - final)
  meas tran settled when error = 1m cross = last from = {$start}u to = {$start}.95u
  let settle_ns = 1e9 * settled - 1000 * $start
  if final < 0 or settle_ns <= 0
    echo "error: the step at $start us did not settle"
    quit 1
  end
  echo "step at $start us: settled to 1 mV in $&settle_ns ns"
  if settle_ns > settle_worst
    let settle_worst = settle_ns
  end
end
let rise_start = -1
let rise_end = -1
let fall_start = -1
let fall_end = -1
meas tran rise_start when v(out) = 1.0 rise = 1 from = 3u to = 4u
meas tran rise_end when v(out) = 1.6 rise = 1 from = 3u to = 4u
meas tran fall_start when v(out) = 1.58 fall = 1 from = 6u to = 7u
meas tran fall_end when v(out) = 0.92 fall = 1 from = 6u to = 7u
if rise_start < 3u or rise_end <= rise_start or fall_start < 6u or fall_end <= fall_start
  echo "error: a large step did not cross its slew levels"
  quit 1
end
let slew_up = 0.6 / (rise_end - rise_start) / 1e6
let slew_down = 0.66 / (fall_end - fall_start) / 1e6

* report
let ugf_mhz = $ugf_low / 1e6
echo "pm_deg = $pm_worst"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $gain_low"
echo "f3db_mhz = $f3db_mhz"
echo "noise_uv = $noise_uv"
echo "settle_ns = $&settle_worst"
echo "slew_up_v_us = $&slew_up"
echo "slew_down_v_us = $&slew_down"
echo "offset_mv = $offset_worst"
echo "amp_ua = $amp_ua"
echo "colload_ua = $colload_ua"
echo "sink_ua = $sink_ua"
.endc
.end
