* Sample-and-hold
.subckt sample_hold vdd vss in out sh sh_b

* switch and half-size dummy
* The dummy takes back the half of the channel charge that the switch dumps on the hold node.
xswitch in sh out vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdummy out sh_b out vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* hold capacitor
* 25.8 um square of MIM is 1 pF, so kT/C stays near 65 uV
xhold out vss cap_cmim w=25.8u l=25.8u

* wire loads
* 50 um of Metal2 from the column at 0.1 fF/um
cwin in vss 5f
.ends sample_hold
