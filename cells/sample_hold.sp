* Sample-and-hold
.subckt sample_hold vdd vss in out sh sh_b

* switch and dummy
* The dummy is 0.6 of the switch, not half, because the selected follower's output resistance
* sends more than half of the switch's channel charge to the 1 pF at a 2 ns edge. Half size
* left -1.3 mV of pedestal at ff_hot.
xswitch in sh out vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdummy out sh_b out vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* hold capacitor
* 25.8 um square of MIM is 1 pF, so kT/C stays near 65 uV
xhold out vss cap_cmim w=25.8u l=25.8u

.ends sample_hold
