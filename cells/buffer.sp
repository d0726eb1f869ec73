* Unity-gain column buffer
.subckt buffer vdd vss in out ibuf

* follower connection
xamp vdd vss in out out ibuf miller_amp

.ends
