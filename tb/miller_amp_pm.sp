* Miller amplifier phase margin alone into 1 pF

* supply
vdd vdd 0 {vdd}

* bias from the bench in place of the column load
ibias ibuf 0 5u

* input through the sample-and-hold switch onto its 1 pF hold capacitor
vin drive 0 dc 0.8 ac 0
rswitch drive held 2k noisy=0
xhold held 0 cap_cmim w=25.8u l=25.8u

* amplifier in unity gain into the next stage's 1 pF
xamp vdd 0 held fb out ibuf miller_amp
xnext out 0 cap_cmim w=25.8u l=25.8u

* Break the loop between out and inn with a Tian probe, which keeps the
* load on out and the gate of inn on fb.
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
set noaskquit
set pm_worst = 1000

* sweep the input over the column range
foreach level 0.7 0.8 1.3 2.0
  alter vin dc = $level
  op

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

  * read the crossover and its phase
  let ugf = -1
  let phase = 1000
  meas ac ugf when loop_db = 0 fall = 1
  meas ac phase find loop_deg when loop_db = 0 fall = 1
  let pm = 180 + phase
  if ugf <= 0 or pm > 180 or pm < -180
    echo "error: no loop gain crossover at $level V"
    quit 1
  end
  echo "input $level V: crossover $&ugf Hz, phase margin $&pm deg"
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
  alter iprobe acmag = 0
end

echo "pm_deg = $pm_worst"
.endc
.end
